* pre: degenerated differential pre-driver, 3 mA a side
.subckt pre inp inn outp outn ep en gnd

* input shunt, 382 ohm differential at tt (rppd, 2 um by 2.7 um)
* The heavily degenerated stage's own input resistance is about wT*Le a side and follows fT,
* so without the shunt the match fell to 8 dB at the fast corners; the shunt sets most of the
* real part, and it carries no DC because both ends sit at the centre-tap bias.
xrsh inp inn gnd rppd w=2e-6 l=2.7e-6 b=0

* devices, 3 emitters at 1 mA each (tables, mirror density, doc/margin.rst)
xqp outp bp ep gnd npn13G2 Nx=3
xqn outn bn en gnd npn13G2 Nx=3

* ballast, 100 ohm (600 ohm-emitter rule), bypassed so RF skips it
xrbp inp bp gnd rppd w=4e-6 l=1.27e-6 b=0
xrbn inn bn gnd rppd w=4e-6 l=1.27e-6 b=0
xcbp inp bp cap_cmim w=14e-6 l=14e-6
xcbn inn bn cap_cmim w=14e-6 l=14e-6

* The emitters leave at ports ep and en for their coils, which are lumped in bilkora_core.
.ends pre
