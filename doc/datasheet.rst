PLAVR datasheet
===============

PLAVR is a 1.2 V, 10 mA linear regulator macro on IHP SG13G2 for the
always-on core domain of a microcontroller. You feed it from the 2.7 to 3.6 V
I/O rail, connect a 1 uF capacitor to its output, and set a 4-bit trim code
once at test. After that trim at 27 C it holds 1.2 V within 2.5% from -40 to
85 C, over the rail range and from no load to 10 mA.

Its reference is a current-mode (Banba) bandgap on npn13G2 that runs from the
regulated output and not from the rail, so rail ripple reaches the reference
only after the regulator has already rejected it. A start-up circuit on the
rail lifts the output from zero and then lets go.

Every figure in this datasheet names the run that made it. The bandgap core is
drawn, and each simulated figure comes from its extracted netlist together
with the other blocks as schematics with estimated wire loads, in ngspice 45
on the PDK's models. Figures marked *model* come from the Python model of
the model bench, whose parameters come from block runs at the same corner.

Block diagram
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Function
   * - bandgap_core
     - vout
     - Banba core, 4:32 npn13G2 in a 6x6 common-centroid array, rhigh
       resistors, four matched PMOS branches. Gives VREF = 0.80 V and a copy
       current for the rail-side bias
   * - bandgap_amp
     - vout
     - NMOS pair at VBE, holds the two core branches equal
   * - ref_filter
     - none
     - RC low-pass (1.8 MOhm, 10 pF) from VREF to the error amplifier, preset
       during start-up
   * - startup
     - vio
     - lifts vout from zero, kicks the core, releases once the core conducts,
       and re-engages if the core current collapses
   * - bias
     - vio
     - carries the core's copy current to the rail side
   * - error_amp
     - vio
     - folded PMOS-input amplifier with a lag-lead network (3.5 MOhm,
       100 pF) to vio
   * - buffer
     - vio
     - PMOS source follower that drives the pass gate
   * - current_limit
     - vio
     - 1/1000 sense copy of the pass device, lifts the amplifier output in
       an overload
   * - pass_device
     - vio
     - sg13_hv PMOS between vio and vout
   * - divider
     - vout
     - 16-tap rhigh string with a switch tree, sets vout = 1.5 x VREF at
       code 8
   * - enable
     - vio
     - en input stage on the clamped rail vhi, the switch drives for
       power-down and the output discharge
   * - power_good
     - vhi
     - compares fb with VREF, releases pgood after the start-up, with
       hysteresis, open-drain output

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
     - regulated 1.2 V, 0 to 10 mA, 1 uF external capacitor
   * - vss
     - ground
     - ground and substrate
   * - trim0 to trim3
     - input
     - static trim code, each pin at 0 V or at the vout level. Code 8
       (trim3 high, the others low) is the default
   * - en
     - input
     - enable, high to regulate. Accepts 0 V to vio, reads low below 0.5 V
       and high above 1.2 V, so a 1.8 V or a vio-level driver can control
       it. Drive it with a fast edge, for example from logic. It has no
       internal pull, so drive it
   * - pgood
     - output
     - open-drain, pulled low in power-down, during a start-up or wake-up
       and while vout is below about 0.93 of its final value; released
       once the start-up has ended and vout is above about 0.97 of final.
       Sinks at least 100 uA at 0.3 V. Valid only while vio is within 2.7
       to 3.6 V. Pull it up to vio, or qualify it with vio

Drive the trim pins from logic in the vout domain. The code is static in
normal operation and changes only while you trim the part.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
     - Unit
   * - Rail voltage vio
     - 2.7
     - 3.6
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Load current
     - 0
     - 10
     - mA
   * - Output capacitance
     - 1
     - 1
     - uF
   * - ESR of the output capacitor
     - 0.01
     - 0.5
     - Ohm
   * - Time for the rail to reach 2.7 V from zero
     - 0.01
     - 1
     - ms

The regulator is verified at the corners tt (3.3 V, 27 C), ss_cold (ss,
2.7 V, -40 C, wcs passives and npn13G2) and ff_hot (ff, 3.6 V, 85 C, bcs
passives and npn13G2), and start-up at both ends of the ramp range.

Trimming the output
-------------------

Code k of trim3 to trim0 selects tap k of the divider, so that

.. math::

   V_{OUT}(k) = \frac{V_{OUT}(8)}{1 - 0.008\,(k - 8)}

which reaches -6.0% at code 0 and +5.9% at code 15, in steps of 0.76 to
0.85%. Trim each part once, at test:

1. Hold the part at 27 C with vio at 3.3 V and a 10 mA load, and leave the
   default code 8 on the pins.
2. Read vout once it has settled. The lag network leaves a tail of about
   1 mV that lasts beyond 1 ms after start-up, so wait at least 3 ms.
3. Compute the code from the reading V8:
   k = 8 + (1 - V8 / 1.200 V) / 0.008, rounded to the nearest integer and
   clamped to 0 to 15.
4. Apply code k and read vout again. Step the code towards 1.200 V, reading
   vout after each step, until a reading lies on the other side of 1.200 V.
   Keep the code whose reading is closest to 1.200 V.
5. Store the code in the part's trim memory.

Trim at 10 mA. The regulator cannot sink current, so a lower code takes
effect only as the load discharges the output capacitor. At no load that
takes about 0.5 ms a step (arithmetic on the 14 to 18 uA drawn by the vout
domain). ``model/trim.py`` holds this law (``vout_for_code``,
``predict_code``) and the search (``search_code``) that the regulation bench
runs on the transistors.

Worked example. A part reads V8 = 1.1650 V. Then (1 - 1.1650 / 1.200) / 0.008
= 3.65, so k = 12, and the law gives 1.1650 / (1 - 0.032) = 1.2035 V. The
neighbour code 11 gives 1.1650 / (1 - 0.024) = 1.1936 V, which is further from
1.200 V, so you store code 12. The residual error is +0.29%, inside the worst
half step of 0.42%.

At tt the trim search of the regulation bench read 1.19588 V at code 8 and
1.20573 V at code 9 (``signoff sim signoff/plavr.toml regulation --corner tt
--samples 0``, extracted core), and kept code 8. It reads 1 ms after
start-up, so its readings lie a little below the settled value that the
function bench reads at 3 ms (1.1967 V at tt and 10 mA).

Power-down and wake-up
----------------------

Drive en high to regulate and low to turn the regulator off. en reads low
below 0.5 V and high above 1.2 V at every corner. It reaches the input
stage through an sg13_hv NMOS whose gate sits on a clamped rail (vhi), so
en may swing up to vio. The input is filtered to about 4 us, so pulses on
en shorter than that are ignored. en has no internal pull, so never leave
it open.

The en thresholds in the table below are read on the first rise of en
after power-up, on the stated ramp. Once the regulator has run and en has
gone low, the rising threshold lies higher and rises with vio, and it
stays below 1.2 V. The table's hysteresis is read on that ramp too, and
most of it is the lag of the input filter and the inverters behind it. It
is not a property of the input. On the first enable after power-up a
slowly ramped en has almost no hysteresis, so the 0.15 V limit fails
there. Drive en with an edge faster than the stated ramp, for example from
logic.

With en low the start-up reference string is opened, the error amplifier
output and the pass gate are pulled to vio, an sg13_hv NMOS of about
500 Ohm discharges vout, and pgood is pulled low. The bandgap core and its
amplifier run from vout, so they stop as vout falls. The regulator then
draws only the clamp currents of the enable block and leakage from vio.

A wake-up is en rising with vio already up. From a discharged output the
start-up runs as after a rail ramp. After an en pulse too short for the
core to stop, the start-up stays released and the loop takes vout back
from where the pulse left it. In either case the start-up's own npn
detector decides, on the en rising edge, whether the start-up has to run
again. en edges during a start-up end in the state that en last asks for,
and a rail ramp with en low leaves the regulator off.

pgood is an open-drain sg13_hv NMOS. It is released only after a start-up
or wake-up has released its preset and vout is above about 0.97 of its
final value (fb against 0.97 x VREF), and it is pulled low again when vout
falls below about 0.93 of final, in power-down and while the core current
is absent.

pgood is valid only while vio is within 2.7 to 3.6 V. Its pull-down is
driven from the clamped rail vhi, so while vio is low nothing drives it and
it follows its pull-up. Pulled up to a rail that is up while vio is low, it
reads high with vout at 0 V. Pull it up to vio, or qualify it with vio.

The limits below hold at every corner under the conditions given, and are
project rows that CI runs.
The worst figures over the corners and the typical ones at tt come from
the clean-clone CI run of this tree (``signoff run signoff/plavr.toml``),
with the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typ (tt)
     - Worst
     - Limit
   * - Supply current with en low
     - 5.5 ms after en falls, no load
     - 0.10 uA
     - 0.235 uA (ff_hot)
     - at most 1 uA
   * - vout 5 ms after en falls
     - 1 uF, no load
     - 1.1 mV
     - 4.2 mV (ff_hot)
     - at most 0.1 V
   * - pgood with en low
     - 100 kOhm to vio
     - 25 mV
     - 28 mV (ff_hot)
     - at most 0.3 V
   * - en rising threshold
     - first rise after power-up, 3.2 mV/us ramp, vio 2.7 and 3.6 V
     - 0.79 to 0.83 V
     - 0.73 to 0.90 V
     - 0.5 to 1.2 V
   * - en falling threshold
     - as above
     - 0.57 to 0.61 V
     - 0.51 to 0.67 V
     - 0.5 to 1.2 V
   * - en hysteresis
     - as above
     - 0.22 V
     - 0.21 V (ss_cold, 2.7 V)
     - at least 0.15 V
   * - Wake-up settling to 2%
     - from 0 V and after 20 and 100 us low, 0 and 10 mA
     - 84.3 us
     - 113.0 us (ss_cold, 10 mA, from 0 V)
     - at most 200 us
   * - Wake-up peak output
     - as above
     - 1.201 V
     - 1.208 V (ff_hot, no load)
     - at most 1.26 V
   * - vout at the pgood release against final
     - wake-up as above, one release each
     - 0.9675
     - 0.9665 (ss_cold, no load, from 0 V)
     - at least 0.95, one release
   * - vout at the pgood release against final
     - start-up, both ramps and loads, one release each
     - 0.9671
     - 0.9655 (ff_hot, no load)
     - at least 0.95, one release
   * - vout 2.5 ms into a start-up that en ends at 40 us
     - no load
     - 47 mV
     - 95 mV (ff_hot)
     - at most 0.1 V, no pgood release
   * - Settling after en low from 40 to 60 us of a start-up
     - 0 and 10 mA
     - 79.7 us
     - 100.2 us (ss_cold, 10 mA)
     - at most 200 us, one release
   * - Largest sg13_hv gate-source voltage
     - rail ramp, start-up, regulation, 5 ms en low, wake-up, 3.6 V, at
       ff_hot and at ss, -40 C
     -
     - 2.70 V at ff_hot, 2.92 V at ss, -40 C
     - at most 3.0 V

.. image:: wakeup.png
   :alt: en, vout and pgood at a wake-up from 0 V and after a 20 us en pulse, 10 mA, tt

The wake-up curves come from ``signoff sim signoff/plavr.toml wakeup
--corner tt`` at 10 mA, with the extracted core, drawn by the wake-up plot
of ``make plots``, before the start-up's released node got its floor and
the floor rail its third diode.

Electrical characteristics
--------------------------

The runs named in the last column are:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Circuit
   * - CI
     - ``signoff run signoff/plavr.toml`` on a clean clone, at tt, ss_cold
       and ff_hot
     - extracted core, other blocks schematic
   * - tt
     - ``signoff sim signoff/plavr.toml BENCH --corner tt``, the regulation
       bench with ``--samples 0``
     - extracted core, other blocks schematic
   * - short
     - ``make short``, at ff_hot and at ff, 2.7 V, 85 C
     - extracted core, other blocks schematic
   * - curves
     - ``make curves``, at tt
     - extracted core, other blocks schematic
   * - model
     - the model bench ``model`` of ``signoff/plavr.toml`` in the CI run at
       tt and ff_hot, and ``signoff sim signoff/plavr.toml model --corner
       ss_cold`` at ss_cold, after a fix of a block deck that stopped there
     - Python model with parameters from block runs

Min and Max are the extremes over the CI corners and the row's conditions,
with the corner where they occur. Typ is the figure at tt, the worst over
the row's conditions where it has several. A blank cell is a side that the run does not report, because the
specification bounds only the other side.

.. list-table::
   :header-rows: 1
   :widths: 24 20 11 11 11 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Output voltage at code 8 (V)
     - 0 and 10 mA
     - 1.1967 (tt, 10 mA)
     - 1.1967 to 1.1976
     - 1.2003
     - 1.128 to 1.272, 1.17 to 1.23 at tt
     - CI, tt
   * - Quiescent current (uA)
     - no load
     -
     - 35.7
     -
     - at most 60 at tt
     - CI
   * - Output error after the 27 C trim (%)
     - -40 to 85 C, 2.7 to 3.6 V, 0 and 10 mA, 8 mismatch samples at tt
     -
     - 0.19 to 0.87 over the samples
     - 0.874 (sample 2)
     - at most 2.5
     - CI
   * - Output error after the trim, error budget (%)
     - as above, worst-case sum of the terms (root-sum-square 0.77 to 0.79)
     -
     - 1.29
     - 1.35 (ss_cold)
     - at most 2.5
     - model
   * - Output error at code 8, untrimmed (%)
     - as above
     -
     - 0.75 to 3.28 over the samples
     - 3.28 (sample 5)
     - reported
     - CI
   * - Start-up settling to 2% (us)
     - from the rail reaching 2.7 V, 10 us and 1 ms ramps, 0 and 10 mA
     -
     - 79.2
     - 108.5 (ss_cold, 10 mA, 10 us ramp)
     - at most 200
     - CI, tt
   * - Start-up settling with mismatch (us)
     - ss_cold, 10 us ramp, no load, 8 samples
     -
     -
     - 122.8 (sample 7)
     - at most 200
     - CI
   * - Peak output during start-up (V)
     - both ramps, 0 and 10 mA
     -
     - 1.207
     - 1.212 (ff_hot, no load, 1 ms ramp)
     - at most 1.26
     - CI, tt
   * - Loop phase margin (deg)
     - 0 to 10 mA, ESR 10 mOhm to 0.5 Ohm
     - 56.9 (ss_cold, 10 mA, 10 mOhm)
     - 69.0
     -
     - at least 50
     - CI, tt
   * - Bandgap loop phase margin (deg)
     - 0 and 10 mA
     - 65.4 (ss_cold, no load)
     - 69.2
     -
     - at least 50
     - CI, tt
   * - PSRR at DC (dB)
     - 10 mA, ESR 10 mOhm and 0.5 Ohm
     - 56.6 (ss_cold, 10 mOhm)
     - 71.9
     -
     - at least 50
     - CI, tt
   * - PSRR at 100 kHz (dB)
     - 10 mA, ESR 10 mOhm and 0.5 Ohm
     - 46.5 (ss_cold, 10 mOhm)
     - 48.3
     -
     - at least 25
     - CI, tt
   * - PSRR at 100 kHz, model (dB)
     - 10 mA, ESR 10 mOhm and 0.5 Ohm
     - 46.7 (ss_cold, 10 mOhm)
     - 47.9
     -
     - at least 25
     - model
   * - Model PSRR against transistors at 100 kHz (dB)
     - 10 mA
     -
     - 0.38
     - 0.38 (tt)
     - at most 3
     - model
   * - Load step undershoot (mV)
     - 0.1 to 10 mA in 100 ns, ESR 10 mOhm and 0.5 Ohm
     -
     - 13.5
     - 18.4 (ff_hot, 10 mOhm)
     - at most 100
     - CI, tt
   * - Line step deviation (mV)
     - 2.7 to 3.6 V and back in 1 us, 10 mA, ESR 0.1 Ohm
     -
     - 4.77 (before the power-down mode)
     -
     - reported
     - curves
   * - Reference drift, box method (ppm/C)
     - -40 to 85 C, no load
     -
     - 6.2
     - 6.2 (tt)
     - at most 80
     - CI, tt
   * - Output noise, 10 Hz to 100 kHz (uVrms)
     - 0 and 10 mA
     -
     - 353
     - 379 (ss_cold, 10 mA)
     - at most 150 (stretch, not met)
     - CI, tt
   * - Output noise, 10 Hz to 100 kHz, model (uVrms)
     - 10 mA
     -
     - 355
     - 383 (ss_cold)
     - at most 150 (stretch)
     - model
   * - Output short, settled rail current (mA)
     - 10 mOhm to ground for 200 us, 0 and 10 mA before, ff and 85 C at 2.7
       and 3.6 V, before the power-down mode
     - 41.7 (ff, 2.7 V, 85 C)
     -
     - 47.2 (ff_hot)
     - 20 to 60
     - short
   * - Output short, peak rail current (mA)
     - short closing over 1 us
     - 60.2 (ff, 2.7 V, 85 C)
     -
     - 77.9 (ff_hot, 10 mA)
     - reported
     - short

The DC rejection read from the transient start moves by a few dB with the
start's time step, so treat it as at least the figure given and not as an
exact value.

At the corner crossings, where the resistor and npn13G2 corners are set
against the MOS corner, the reference drifts up to 43.5 ppm/C, within the
limit (``make crossings``, extracted core, results in
``doc/corner_crossings.rst``). The specification judges drift on the
schematic. Every drift figure here comes from the extracted core, whose
wiring the schematic lacks, which is the stricter test.

Each Q2 unit of the core carries about 25 nA at 27 C (arithmetic: the PTAT
voltage kT/q ln 8 = 53.8 mV across R_ptat of six 11.1 kOhm units, shared by
32 units). Its VBE then lies below the 0.65 V lower bound stated in the
npn13G2 model header, but inside the model's measured Gummel range, so the
drift figure rests on the model's extrapolation there.

Error budget and noise
----------------------

The model bench (``model`` in ``signoff/plavr.toml``, run by CI at every
corner) takes the amplifier's gain, poles and lag zero, the pass device's
small-signal parameters, the gate's coupling to vio, the divider ratio at
every trim code, the reference drift, the amplifier offset and the noise
densities from block runs at that corner, and the output at no load from a
second run of the whole regulator. It predicts the supply rejection, the
output error after the trim and the output noise. Its rejection at 100 kHz
lies within 0.38 dB of the transistors at every corner (row model_psrr).

The output error after a 27 C trim, in percent of 1.2 V, from -40 to 85 C,
2.7 to 3.6 V and 0 to 10 mA (model). The mismatch terms are three sigma of
eight seeds, taken after the trim. The trim term is half the largest output
step between neighbouring codes, from the divider's fb / vout at all 16 codes
at the corner's temperature, so it is the most that the nearest code can
leave wherever the trim lands. The law alone gives steps of 0.76 to 0.85%.
The load term is the DC move of the regulator's own output from the 10 mA
trim load to no load. The start-up's npn detector draws about 2.5 nA of
base current from va at tt, about 0.1% of VREF. The reference block runs
include the start-up with its detector, so the trim removes the 27 C part
of that error and its move with temperature is inside the reference drift
term. The regulation bench's transistor figure is 0.874% worst over eight
mismatch samples at tt (CI). That bench reads the 18 points of each code
from one transient a temperature that steps the supply and the load
through them, each held 1 ms (the first 2 ms) and read as the mean of its
last 50 us, settled to 0.5 mV, as the trim readings are. The columns
below come from the model bench of the clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Reference drift
     - 0.074
     - 0.045
     - 0.041
   * - Reference mismatch drift
     - 0.661
     - 0.667
     - 0.651
   * - Amplifier offset drift
     - 0.011
     - 0.015
     - 0.011
   * - Amplifier offset mismatch drift
     - 0.031
     - 0.033
     - 0.030
   * - Divider ratio drift
     - 0.001
     - 0.001
     - 0.000
   * - Trim quantisation, half the largest step
     - 0.424
     - 0.424
     - 0.424
   * - Line regulation, 2.7 to 3.6 V
     - 0.018
     - 0.074
     - 0.020
   * - Load regulation, 10 mA to no load
     - 0.069
     - 0.087
     - 0.087
   * - Worst case (sum)
     - 1.29
     - 1.35
     - 1.26
   * - Root sum of squares
     - 0.79
     - 0.80
     - 0.78

The output noise from 10 Hz to 100 kHz at 10 mA, in uVrms, with the share of
each block (model, from the model bench of the clean-clone CI run). The
noise bench of the same run gives 353, 379 and 336 uVrms on the
transistors (schematics with the extracted core). Nearly all of it is flicker noise of the core's PMOS mirror
below the 8.8 kHz corner of the reference filter, so the filter cannot
remove it.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - bandgap_core
     - 326
     - 363
     - 295
   * - bandgap_amp
     - 130
     - 112
     - 152
   * - error_amp
     - 40
     - 36
     - 43
   * - ref_filter
     - 27
     - 23
     - 31
   * - divider
     - 20
     - 21
     - 18
   * - Total
     - 355
     - 383
     - 337

Area
----

Only the bandgap core is drawn. It covers 9732 um2 (138.6 x 70.2 um), the
figure bandgap_core.area_um2 of ``signoff run signoff/bandgap_core.toml``,
with zero DRC errors in the kit's KLayout deck and an LVS match (171 devices,
7 ports). The other blocks have no layout yet, so the area of the whole
regulator is not known.

Curves
------

You redraw the curves with ``make plots`` from the output files of the runs
of ``make`` and ``make curves``, or from the folder of a whole ``signoff
run`` (``RUNS=build/signoff/plavr``). The pictures here come from the run
named in each caption. All but the wake-up curves were drawn from runs of
the circuit before the power-down mode, and have not been redrawn since.

.. figure:: psrr.png

   Supply rejection at 10 mA for both ends of the ESR range. Run ``signoff run
   signoff/plavr.toml``, tt corner, extracted core.

.. figure:: psrr_model.png

   Supply rejection at 10 mA, transistors against the model, for both ends of
   the ESR range. Run ``signoff run signoff/plavr.toml`` (the psrr curves of
   the model bench at tt), extracted core and model.

.. figure:: loop_gain.png

   Loop gain of the regulation loop at no load, 1 mA and 10 mA with 0.1 Ohm
   ESR, from the Tian probe between the error amplifier and the buffer. Run
   ``signoff run signoff/plavr.toml``, tt corner, extracted core.

.. figure:: startup.png

   Start-up from zero with the rail reaching 2.7 V after 10 us (left) and 1 ms
   (right) and going on to 3.3 V, at no load and 10 mA. The dotted line marks
   the rail reaching 2.7 V. Run ``signoff run signoff/plavr.toml``, tt corner,
   extracted core.

.. figure:: loadstep.png

   Load step from 0.1 to 10 mA in 100 ns at 900 us after start-up, for both
   ends of the ESR range. The slow rise after the undershoot is the lag
   network's tail. Run ``signoff run signoff/plavr.toml``, tt corner,
   extracted core.

.. figure:: linestep.png

   Rail stepped from 2.7 to 3.6 V in 1 us and back 400 us later, at 10 mA with
   1 uF and 0.1 Ohm ESR, from the state that a 3 ms start-up reaches. The
   lower plot is vout less its level just before the first step. The rising
   step gives 4.77 mV and the falling step 4.30 mV. Run ``make curves`` (the
   linestep bench at tt), extracted core.

.. figure:: drift.png

   Reference and output against temperature at no load, each as its change
   from 27 C. Run ``signoff run signoff/plavr.toml``, tt corner, extracted
   core.

.. figure:: trim.png

   Output against trim code at 27 C, 3.3 V and 10 mA. The line is the law of
   ``model/trim.py`` from the reading at code 8, and the circles are the
   readings of the trim search. Run ``signoff sim signoff/plavr.toml
   regulation --corner tt --samples 0``, extracted core.

.. figure:: noise.png

   Output noise density at no load and 10 mA, from ``.noise``, and the model's
   density at 10 mA. Run ``signoff run signoff/plavr.toml``, tt corner,
   extracted core.

.. figure:: bandgap_core_layout.png

   The drawn bandgap core: the resistor row at the bottom, the 6x6 npn13G2
   array with Q1 at its centre, and the PMOS mirror on top. Drawn by
   ``scripts/plot_layout.py`` from ``build/layout/bandgap_core.gds`` (``make
   layout``).

Application notes
-----------------

Output capacitor
   Place 1 uF with an ESR between 10 mOhm and 0.5 Ohm close to vout. The
   phase margin is verified at 10 mOhm, 0.1 Ohm and 0.5 Ohm from no load to
   10 mA at every corner, and is lowest (57.3 degrees) at ss_cold, 10 mA and
   10 mOhm. A capacitor outside this range is not verified.

Start-up
   The regulator starts from zero without any sequencing. While the
   reference is not yet running, the start-up holds vout near 1.5 times its
   own weak reference, so the output stays bounded whether or not the core
   starts. Once a detector npn13G2 conducts, a hold timer runs, then the
   start-up lets go and vout relaxes to 1.2 V with a time constant near
   20 us. In the CI start-up runs vout at the release lay between 0.65 and
   1.16 V. The output settles within 2% no later than 90.7 us after the rail
   reaches 2.7 V (100.7 us with mismatch at ss_cold). With a 1 ms ramp the
   output has settled before the rail reaches 2.7 V. The start-up re-engages
   whenever the core current collapses, after an output short or a rail dip.
   Start-up is simulated at code 8 only. No bench has yet started the
   regulator at codes far from 8.

Overshoot and light loads
   The regulator cannot sink current. An overshoot at no load decays only
   through the regulator's own load on vout (the divider, the bandgap core
   and its amplifier, 14 to 18 uA by their design currents), about
   15 mV/ms on 1 uF.

Output short
   The current limit senses a 1/1000 copy of the pass device. A filtered
   path sets the settled limit and an unfiltered path, tripping 0.3 V higher
   on the same sense node, bounds the first microsecond. With vout shorted
   to ground through 10 mOhm for 200 us, the settled rail current is 41.7
   to 47.2 mA, the first peak 60.2 to 77.9 mA, and the pass VSG stays at
   2.38 V or less. No sg13_hv gate-source voltage passes 2.54 V and no
   terminal pair passes the 3.6 V rail. After the short vout is back within
   2% in 50 to 68 us and peaks at 1.207 V (``make short``, results in
   ``doc/shorted_output.rst``). These figures come from runs at ff, 85 C,
   2.7 and 3.6 V, made before the power-down mode.

Slow tail after steps
   After a start-up, and after a line or load step, vout carries a tail of a
   few millivolts that decays over a millisecond or more. It is set by the
   error amplifier's lag network (3.5 MOhm, 100 pF), whose zero sets the
   phase margin at no load. At tt and 10 mA the trim search read 1.1959 V
   1 ms after start-up, and the function bench reads 1.1967 V at 3 ms. Take
   every reading that must be accurate to a millivolt, the trim reading
   above all, at least 3 ms after the last step.
