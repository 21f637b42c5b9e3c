Envelope model
==============

``model/bilkora_pa.va`` describes Bilkora by the amplitude of its 60 GHz signal
rather than by the signal itself, so a system simulation can run bursts of
microseconds where the transistors take minutes for a few nanoseconds. It is
continuous-time Verilog-A, compiled by OpenVAF (``make model``) for ngspice.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - in
     - incident amplitude of the 60 GHz input, volts peak across a 50 ohm input
   * - out
     - output amplitude, a Norton source behind 50 ohm, so a matched load sees
       vout
   * - vcc
     - RF supply, which carries the model's supply current
   * - en
     - enable from the logic, in its own supply's levels

The model is three equations. With vin the incident amplitude and w the wake
state between 0 and 1,

.. code-block:: text

   x     = G w vin
   vout  = x / (1 + (x / vsat)^(2p))^(1/(2p))
   i     = w i0 + i1 (vout / vsat)^2
   u     = (1 + tanh((v(en) - vlogic/2) / (0.05 vlogic))) / 2
   delay d'(t) = u - d
   tau   w'(t) = d - w

G is the small-signal voltage gain into 50 ohm, which is |S21|, so
20 log10(G) compares directly with the sp bench's gain. vsat is the output
amplitude at saturation and p sets how sharp the knee is. The supply current
is i0 undriven and grows with the square of the output. The wake-up is two
cascaded lags from a smooth step of en. Because the step is a tanh about half
the logic supply, u settles at 1 whether vlogic is 1.08 V or 1.32 V. A lag
driven by v(en) itself would settle at the logic level and read the gain 0.67
to 2.41 dB high at the ss and ff corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
   * - G
     -
     - small-signal voltage gain, |S21| at 60 GHz
   * - vsat
     - V
     - saturated output amplitude into 50 ohm
   * - p
     -
     - sharpness of compression
   * - i0
     - A
     - RF-supply current undriven
   * - i1
     - A
     - supply current added at an output of vsat
   * - tau
     - s
     - the slower lag of the wake-up
   * - delay
     - s
     - the second lag, which stands in for the delay
   * - vlogic
     - V
     - logic supply, for the step of en

Parameters
----------

The parameters come from the transistors at each corner, by one command
bench (``model`` in ``signoff/bilkora.toml``, ``bilkora/envelope.py``). It
simulates the amplifier with the corner's models and the drawn power unit's
extraction, as every other bench does.

1. The sp bench gives the transistors' gain at 60 GHz, which is only compared,
   never fitted.
2. The PAE bench's deck is run at eight available input levels, -30, -20,
   -10, -6, -3, 0, 3 and 6 dBm. Its 60 GHz output (a DFT over the last 20
   periods) and its mean supply current are read at each level. The levels
   are dealt into four decks of two, which run at once with one ngspice thread
   each, because the planted model fault reruns this bench at every corner on
   a share of the cores.
3. The wake bench's deck is run to 100 ns, through its first en edge with the
   sequencer in Icarus. The sum of the eight RF collector currents is
   normalised to 0 asleep and 1 at the end of the run.
4. G, vsat and p are fitted by least squares on the output in dB over the
   whole sweep, then i0 and i1 by linear least squares on the supply current,
   then tau and delay on the normalised currents from the edge to 60 ns. The
   fit fails loudly when the sweep has fewer than five levels, holds a value
   that is not a number, or is compressed by less than 1 dB at its top level.
5. The fitted values are written into a model card (``bilkora_CORNER.model``
   in the run's folder), and the compiled model is simulated in ngspice: an
   operating point at -30 dBm for its gain, one at each level of the sweep, and
   a transient through an en edge.

The bench prints gain_err_db, the model's gain less the transistors' gain in
magnitude, which the specification holds to 0.5 dB at every corner. It also
prints the fitted values, the model's own gain, which a project row holds to
the specification's 12 dB at every corner, and the model's output and supply
current at 0 dBm against the transistors' drive sweep.

Because the fit follows the transistors, gain_err_db stays small when the
amplifier itself loses gain. The planted fault ``interstage_coupling_transposed``
enters the interstage's coupling as 0.580 instead of 0.850. In a run of the
model bench on a patched copy of commit ef572af (``signoff sim``, ss_hot, tt
and ff_cold, all four blocks extracted), the transistors' gain fell to 11.10 dB
at ss_hot, the model's to 11.09 dB, gain_err_db was 0.010 dB, and the row on
the model's own gain failed. A first choice of fault, the interstage's tuning
capacitor a tenth of its size, cost about 10 dB, and the drive sweep then never
reached compression, so the fit stopped and the fault caught nothing.

Results
-------

These are from the model bench in the CI run of commit a9c1c87 (``signoff
run`` on a clean clone), with the power unit extracted. The transistors'
gain is the sp bench's, and the output and supply current are compared with
the transistors' drive sweep at 0 dBm in the same bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (dB)
     - Model (dB)
     - gain_err_db
     - vsat (V)
     - p
     - i0 (mA)
     - i1 (mA)
     - tau, delay (ns)
     - Output error at 0 dBm (dB)
     - Current error at 0 dBm
   * - tt
     - 15.82
     - 15.79
     - 0.026
     - 1.94
     - 1.78
     - 65.6
     - 45.1
     - 0.60
     - -0.03
     - +2.2%
   * - ss_hot
     - 14.30
     - 14.24
     - 0.055
     - 1.64
     - 1.98
     - 74.7
     - 18.4
     - 0.69
     - -0.07
     - +0.9%
   * - ss_cold
     - 15.53
     - 15.49
     - 0.047
     - 1.72
     - 1.64
     - 53.3
     - 41.3
     - 0.80
     - -0.10
     - +0.5%
   * - ff_hot
     - 15.91
     - 15.89
     - 0.020
     - 2.17
     - 1.79
     - 82.7
     - 51.3
     - 0.48
     - 0.00
     - +3.4%
   * - ff_cold
     - 16.87
     - 16.85
     - 0.024
     - 2.25
     - 1.51
     - 56.7
     - 82.3
     - 0.47
     - +0.04
     - +3.0%

The model's gain sits 0.02 to 0.06 dB under the transistors' at every corner,
because the lowest level of the sweep (-30 dBm) is itself a transient run
whose gain agrees with the sp bench to about 0.01 dB, and the fit spreads its
error of 0.02 to 0.06 dB rms over the eight levels. The two lags come out equal
at every corner. That is the most delay-like response that two real lags can
make, and the fit goes there because of the dead time described below. The
model settles within 5% in 2.25 to 3.81 ns against the transistors' 2.0 to
4.4 ns.

Limits of the model
-------------------

The two lags cannot make the transistors' dead time. In the model bench's wake
run at tt (``signoff sim`` of the bench while it was written, which fitted the
same tau as the CI run), the collector currents barely move for the first
1.3 ns after the edge, while fast-charge lifts vb to the point where the
devices conduct, then rise to 95% within the next 0.7 ns, and settle the last
5% electrothermally. The least-squares fit puts both lags at 0.47 to 0.80 ns,
so the model rises earlier than the transistors. It settles later at tt and
the ss corners (2.87 against 2.48 ns at tt) and earlier at the ff corners,
where the transistors' electrothermal tail is longest (2.27 against 4.42 ns at
ff_hot), in the CI run above.

The model has no AM-PM, no frequency response beyond the 60 GHz point, no
memory of self-heating under drive, and no dependence on vcc within a corner.
It is fitted at each corner separately.
