npn13G2 sizing tables
=====================

We size every RF stage from tables of a single npn13G2 swept in ngspice at
tt, ss_hot and ff_cold, for Nx of 1, 2, 4 and 8 and collector currents from
0.1 to 3 mA per Nx. ``make tables`` runs ``python3 -m bilkora.tables``, which
writes ``tables/npn13g2_<corner>.csv``, ``tables/knee_ss_hot.csv`` and the two
plots below in a few seconds. Every figure on this page is from the schematic,
with the kit's self-heating on.

The emitter is grounded and the collector is held at the corner's supply less
0.1 V (1.10 V at tt, 1.04 V at ss_hot, 1.16 V at ff_cold). The base voltage for
each current is read from a 1 mV DC sweep. fT is the magnitude of h21 at
20 GHz times 20 GHz, and fmax is the square root of Mason's U at 60 GHz times
60 GHz. gm is the real part of y21 at 1 GHz, well above the thermal pole, so it
is the isothermal value. beta is the DC ratio at the operating point.

Speed
-----

Per unit of current the figures hardly depend on Nx (fT within 2% and fmax
within 3% of Nx = 4 for every Nx from 1 to 8), so the table quotes Nx = 4. The current grid is 2.0, 2.5 and 3.0 mA per
Nx near the peaks, so a peak's current is known to about 0.5 mA. At ff_cold
the fmax of Nx = 1 and 2 still rises at 3 mA per Nx, the top of the sweep.

.. list-table:: npn13G2, Nx = 4 (files ``tables/npn13g2_<corner>.csv``, schematic)
   :header-rows: 1

   * - Corner
     - Peak fT
     - Peak fmax
     - fT at 0.5 mA per Nx
     - fmax at 0.5 mA per Nx
     - beta at 0.5 mA per Nx
     - gm/IC at 0.5 mA per Nx
   * - tt
     - 350 GHz at 2.5 mA per Nx
     - 449 GHz at 2.5 mA per Nx
     - 247 GHz
     - 365 GHz
     - 718
     - 21.9 /V
   * - ss_hot
     - 262 GHz at 2.5 mA per Nx
     - 315 GHz at 2.0 mA per Nx
     - 185 GHz
     - 261 GHz
     - 283
     - 18.3 /V
   * - ff_cold
     - 469 GHz at 2.5 mA per Nx
     - 645 GHz at 2.5 mA per Nx
     - 333 GHz
     - 520 GHz
     - 2020
     - 26.6 /V

gm/IC stays well below q/kT because of the emitter and base resistance of the
model. Note that beta moves by a factor of seven between ss_hot and ff_cold,
which is why the mirror ratio is set at ss_hot.

.. image:: plots/npn13g2_ft_fmax.png

Knee at ss_hot
--------------

The knee is the Vce at which the collector current falls to 90% of its value
at Vce = 1.2 V. The base current is held at the value that gives 0.25, 0.5 or
1 mA per Nx at 1.2 V, and Vce is swept down from 1.5 V.

.. list-table:: Knee at ss_hot (file ``tables/knee_ss_hot.csv``, schematic)
   :header-rows: 1

   * - Current at 1.2 V
     - Knee, Nx = 1
     - Knee, Nx = 4
   * - 0.25 mA per Nx
     - 0.135 V
     - 0.134 V
   * - 0.5 mA per Nx
     - 0.157 V
     - 0.156 V
   * - 1 mA per Nx
     - 0.212 V
     - 0.210 V

These are DC knees of the bare device. The load line's knee under drive also
carries the ballast, the emitter coil and the collector winding, and its peak
current is about twice the bias, so the power bench, not this table, gives the
headroom figure.

.. image:: plots/npn13g2_knee_ss_hot.png
