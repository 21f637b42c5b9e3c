# Supply power over mismatch set by one reference device

The RF-supply power at tt spread from 110.1 to 127.5 mW over the ten mismatch samples (power bench, power unit extracted), so two samples missed the specification's 120 mW while the nominal was 113.0 mW.

Cause: every stage copies vb from one reference device, npn13G2 Nx=2. The kit draws its area mismatch (sigma 10%) once an instance whatever its Nx, and VBIC's area scales the whole device, so each side's current goes as its own area over the reference's. The reference alone moved every stage together by about 10%. Two Nx=1 instances at 2 mA brought the spread to 111.0 to 119.6 mW, met by 0.4 mW only, because the RF devices' own mismatch is a floor of its own (sample 7 was the worst of 200 seeds with the reference ideal).

Fix: three Nx=1 reference instances at 1 mA each, so the bench reference is 3 mA at 27 C. The ten samples now read 110.8 to 117.1 mW, and the RF-supply power plus the reference's from 1.2 V is 117.7 mW at tt (row active_reference). The attempts are in doc/bias.rst, section Mismatch and supply power.
