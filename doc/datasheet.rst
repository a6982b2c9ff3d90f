PLAVR datasheet
===============

PLAVR is a 1.2 V linear regulator macro for the always-on core domain of a
microcontroller on IHP SG13G2. It takes the 2.7 to 3.6 V I/O rail, delivers 0
to 10 mA, and needs an external 1 uF capacitor with 10 mOhm to 0.5 Ohm ESR. Its
reference is a current-mode bandgap on npn13G2 that runs from the regulated
output.

The bandgap core is drawn, and every measured figure here comes from its
extracted netlist together with the other blocks as schematics with
estimated wire loads, simulated in ngspice 45 on the PDK's models by the run
named beside it. The other numbers in the descriptions are
component values, budgets the blocks are sized against, or arithmetic on
them, and say so. A figure marked *model* would come from the Python model,
which is not built yet.

Functions
---------

Regulation
   A PMOS pass device driven by a source follower and a folded error
   amplifier holds vout at 1.5 x VREF. The error amplifier's lag-lead network
   returns to vio, so the pass gate follows the rail above the lag zero.

Reference
   The Banba core sums a PTAT current (npn13G2 4:32 across R_ptat) and a
   VBE current (R_ctat) in four matched PMOS branches. R_out turns the
   third branch into VREF = 0.80 V, and the fourth (icopy) biases the
   I/O-rail blocks. An RC filter (1.8 MOhm, 10 pF) lies between VREF and
   the error amplifier.

Start-up
   While no npn conduction is seen in the core, the start-up biases the
   error amplifier and the buffer itself, ties vref_f to a weak start-up
   reference below VREF (an sg13_hv diode), and holds the lag capacitor
   near its running level. The error amplifier then regulates vout to about
   1.5 times that reference, so vout is bounded whether or not the core
   starts. A weak pull on the core's mirror gate (the kick) stops as soon as a
   separate npn13G2 with its base on va conducts. A hold timer then runs with
   the kick off, and at its end the preset opens and vref_f relaxes to VREF
   with a time constant near 20 us. The start-up re-engages whenever the npn
   conduction collapses. After the release only its reference branch, the
   standing bias of the follower and the long leakers that hold its
   internal nodes at their off rails stay on, so the running state does not
   depend on how the start-up ended. In the runs of ``signoff sim
   signoff/plavr.toml startup --corner tt,ss_cold,ff_hot`` (extracted core,
   both ramps and loads, and the eight mismatch samples at each corner),
   vout at the release lay between 0.65 and 1.16 V.

Current limit
   A 1/1000 sense copy of the pass device lifts ea when the pass current
   exceeds the limit. A filtered path sets the settled limit and an
   unfiltered path, tripping 0.3 V higher on the same sense node, bounds
   the first microsecond of a short. With vout shorted for 200 us at ff_hot
   and at ff, 85 C, 2.7 V, the settled VIO current is 41.7 to 47.2 mA, the
   first peak is 61 to 80 mA with the short closing over 1 us, and the pass
   VSG stays at 2.38 V or less (``make short``, extracted core, results in
   ``doc/shorted_output.rst``).

Trim
   Code k of trim3..trim0 selects tap k of a 16-tap rhigh string, so that
   VOUT(k) = VOUT(8) / (1 - 0.008 (k - 8)), from -6.0% at code 0 to +5.9% at
   code 15, in steps of 0.76 to 0.85%. Code 8 is the default. A lower code
   takes effect only as the load discharges the output capacitor (about
   0.5 ms a step at no load, by arithmetic on the internal load), so trim at
   10 mA, and read vout only once it
   has settled. The trim search in ``model/trim.py`` reads vout at code 8,
   predicts the code from the law, and checks the neighbours by measurement.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vio
     - supply
     - I/O rail, 2.7 to 3.6 V
   * - vout
     - output
     - 1.2 V, 0 to 10 mA, 1 uF external with 10 mOhm to 0.5 Ohm ESR
   * - vss
     - ground
     - ground and substrate
   * - trim0 to trim3
     - input
     - static trim code at 0 or vout level, code 8 by default

Figures
-------

The worst figure over the corners tt, ss_cold and ff_hot and the bench
parameters, with the drawn core extracted. Every figure comes from the run
``signoff run signoff/plavr.toml`` in CI on a clean clone, and the area from
``signoff run signoff/bandgap_core.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Status
   * - Output at code 8, typical (function.vout_v)
     - 1.17 to 1.23 V
     - 1.1967 V
     - tt, 10 mA
     - met
   * - Output at code 8, every corner
     - 1.128 to 1.272 V
     - 1.1967 to 1.2003 V
     - over the corners and loads
     - met
   * - Quiescent current (function.iq_ua)
     - at most 60 uA
     - 34.2 uA
     - tt, no load
     - met
   * - Start-up settling to 2% (startup.settle_us)
     - at most 200 us
     - 85.3 us
     - ss_cold, 10 mA, 10 us ramp
     - met
   * - Start-up peak output (startup.vout_peak_v)
     - at most 1.26 V
     - 1.212 V
     - ff_hot, no load, 1 ms ramp
     - met
   * - Start-up at ss_cold with mismatch
     - at most 200 us
     - 95.2 us
     - ss_cold, sample 7 of 8
     - met
   * - Loop phase margin (loop.pm_deg)
     - at least 50 deg
     - 57.3 deg
     - ss_cold, 10 mA, 10 mOhm
     - met
   * - Bandgap loop phase margin (bgloop.pm_deg)
     - at least 50 deg
     - 65.7 deg
     - ss_cold, no load
     - met
   * - PSRR at DC, 10 mA (psrr.dc_db)
     - at least 50 dB
     - 57.9 dB
     - ss_cold, 10 mOhm
     - met
   * - PSRR at 100 kHz, 10 mA (psrr.f100k_db)
     - at least 25 dB (stretch 32 dB)
     - 46.5 dB
     - ss_cold, 10 mOhm
     - met
   * - Load step undershoot (loadstep.undershoot_mv)
     - at most 100 mV
     - 18.4 mV
     - ff_hot, 10 mOhm
     - met
   * - Reference drift, box method (drift.tc_ppm)
     - at most 80 ppm/C
     - 6.2 ppm/C
     - tt
     - met
   * - Output error after trim (regulation.error_pct)
     - at most 2.5%
     - 0.634%
     - tt, sample 2 of 8
     - met
   * - Untrimmed output error (regulation.untrimmed_pct)
     - reported
     - 2.96%
     - tt, sample 7 of 8
     - reported
   * - Output noise, 10 Hz to 100 kHz (noise.vn_uvrms, stretch)
     - at most 150 uV
     - 379 uV
     - ss_cold, 10 mA
     - stretch, missed at every corner
   * - Model against transistors (model.psrr_error_db)
     - at most 3 dB
     - none
     -  
     - pending, model not built
   * - Area of the drawn bandgap core
     - reported
     - 9732 um2 (138.6 x 70.2 um)
     -  
     - reported

The DC rejection read from the transient start moves by a few dB with the
start's time step (at ff_hot and 10 mOhm, 67.1 dB with the 1.1 us steps of
the bench and 77.3 dB with 1 us steps), so treat it as at least the figure
given and not as an exact value.

After a start-up, and after a line or load step, VOUT carries a tail of a
few millivolts that decays over a millisecond or more, set by the error
amplifier's lag network (3.5 MOhm, 100 pF). The function bench therefore
reads VOUT from 2.95 to 3 ms after the start.

Curves
------

.. figure:: startup.png

   Start-up from zero with the rail ramped to 3.3 V (2.7 V reached at
   10 us), no load and 10 mA. Run ``signoff sim signoff/plavr.toml startup
   --corner tt``, extracted core.

.. figure:: loop_gain.png

   Loop gain of the regulation loop from the Tian probe between the error
   amplifier and the buffer. Run ``signoff sim signoff/plavr.toml loop
   --corner tt``, extracted core.

.. figure:: psrr.png

   Supply rejection at 10 mA. Run ``signoff sim signoff/plavr.toml psrr
   --corner tt``, extracted core.

.. figure:: bandgap_core_layout.png

   The drawn bandgap core: the resistor row at the bottom, the 6x6 npn13G2
   array with Q1 at its centre, and the PMOS mirror on top. Drawn by
   ``scripts/plot_layout.py`` from ``build/layout/bandgap_core.gds`` (``make
   layout``).

Notes
-----

- Each Q2 unit of the core carries about 25 nA at 27 C (arithmetic: the
  PTAT current kT/q ln 8 = 53.8 mV across R_ptat, six units of about
  11.1 kOhm, shared by 32 units). Its VBE then lies below the 0.65 V lower
  bound stated in the npn13G2 model header, but inside the model's measured
  Gummel range, so the drift figure rests on the model's extrapolation
  there.
- The regulator cannot sink current. An overshoot at no load decays only
  through the regulator's own load on vout (the divider, the bandgap core
  and its amplifier, 14 to 18 uA by their design currents), about 15 mV/ms
  on 1 uF.
- The curves are redrawn by ``make`` followed by ``make plots``.
