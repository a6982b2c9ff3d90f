Design notes
============

Each entry is a failure met while the first transistor-level PLAVR was
built, with its cause and the fix. Figures are from simulations at the
corner named, with the schematic core or, where the entry says so, the
extracted core, made on the circuit as it stood before each fix, with
``signoff sim`` on the top level or with block decks that are not kept in
the repository, so they cannot be rerun from this tree. Figures said to be
from ``signoff run`` are from the CI run on a clean clone.

Reference
---------

Ratio tuned on one resistor missed on the segmented string
   A ratio K found with each core resistor as one long rhigh gave 28 ppm/C
   once the resistors were split into 25 kOhm units, because the rhigh
   model depends on the voltage across each segment. The ratios are now
   tuned on the segmented string itself, with a short segment at the end of
   R_ctat and R_out, which brought the core to 5 to 10 ppm/C.

Block bench supply resistance flipped the loop sign
   With 100 Ohm in series with the core's vout supply, the amplifier's bias
   current moved vout and the bandgap loop probe showed the wrong sign at
   DC. The block benches now feed vout through 1 Ohm with 1 uF, as the
   regulator does.

Thin-oxide kick device shifted VREF
   An sg13_lv NMOS kick on the mirror gate leaked enough at ff_hot to leave
   VREF 1.7 mV high after the release. The kick is an sg13_hv NMOS.

Output noise is about twice the stretch limit
   The output carries 321 to 351 uVrms from 10 Hz to 100 kHz at tt and 357
   to 377 uVrms at ss_cold (``signoff run``), mostly
   flicker and shot noise of the weak-inversion core mirror and amplifier
   load. A larger mirror (4u/8u) cut the noise by a quarter but raised drift
   to 35 ppm/C at ff_hot and lost headroom at ss_cold, so it was not kept.
   The stretch row output_noise stays unmet.

Flicker noise needs a mirror 64 times larger
   The model puts 325 of the 354 uVrms at tt and 10 mA in the core and 128
   in the bandgap amplifier, nearly all flicker noise, so the attempt at the
   stretch row enlarged those devices on the schematic: the core mirror xm1
   to xm4 went to 64u/32u (2048 um2 a device), and the bandgap amplifier's
   input pair to 30u/15u and its load to 12u/24u, so every W/L and every
   current stayed as it was. Wide devices are split into
   fingers no wider than 10 um, because the kit's PSP model loses its width
   scaling on wider fingers (at tt, a 56u/28u PMOS in one finger carries
   0.40 of the current of seven 8 um fingers). The noise figures are from
   ``signoff sim signoff/plavr.toml noise --corner ss_cold`` (then tt and
   ff_hot) with ``--schematic``:

   =======  ===========  ===========  ============  ============
   Corner   Main, 0 mA   Main, 10 mA  Larger, 0 mA  Larger, 10 mA
   =======  ===========  ===========  ============  ============
   ss_cold  356.4 uV     375.8 uV     96.4 uV       128.4 uV
   tt       320.7 uV     350.3 uV     95.0 uV       139.0 uV
   ff_hot   292.9 uV     332.5 uV     93.8 uV       147.9 uV
   =======  ===========  ===========  ============  ============

   The mirror alone follows the 1/sqrt(area) law. Runs at 128 and 512 um2,
   with the amplifier as it was, predict the 32 and 1152 um2 runs within 3%,
   but leave a floor of 158, 172 and 192 uV at 10 mA at ss_cold, tt and
   ff_hot, made of the amplifier's flicker noise and the white noise of the
   core and the amplifier. At no load the mirror alone would need 1024 um2
   (ff_hot). With the larger devices, bgloop gives 73.5 degrees worst
   (ss_cold, no load, against 64.6), startup settles in 137 us at ss_cold
   and in 161 us with mismatch (against 90 and 110), drift is 6.4, 13.4
   and 41.6 ppm/C at tt, ss_cold and ff_hot (against 6.5, 3.9 and 3.5), and
   function gives 34.2 uA of quiescent current at tt (against 34.3), all
   from ``signoff sim`` with ``--schematic``. The drift rises because the
   thin-oxide gates leak about 5.5 nA a device at ff_hot into the gate line,
   which the amplifier balances with a 1.3 mV offset.

   The drawn core places the mirror as eight 4u/4u units in one ABCDDCBA
   row of about 44 by 7 um. At the larger size it needs 32 fingers of
   8u/32u, about 15000 um2 at the same overheads, so the core would grow
   from 9732 to roughly 24000 um2 (an estimate, not drawn). The amplifier's
   gate area goes from 164 to 1476 um2. Until the core is redrawn its LVS
   fails, and with the drawn core and the larger amplifier the noise and
   bgloop runs at ss_cold and 10 mA start in the zero-current state
   (``signoff sim`` without ``--schematic``, extracted core). The larger
   devices were therefore not kept, and the stretch row output_noise stays
   unmet (380 uVrms worst). Meeting it needs the core redrawn at about 2.5
   times its area, a bandgap amplifier of nine times its gate area, and a
   new look at the start-up and at the drift at ff_hot.

Margin read above 180 degrees
   In two trial circuits of the attempt above, the loop bench read margins
   of 424 to 438 degrees, which the row took as met: the phase at the
   crossover lay above 0 degrees, and 180 plus that phase is no margin.
   Both loop benches now stop with an error when the phase at the crossover
   is above 0 degrees (a stand-in with a right-half-plane first pole reads
   +52 degrees there and fails).

Tuning segments could not be drawn as units
   The short segments that tuned K and R_out / R_ctat (3.0 and 3.7 um
   beside 7.4 um units) cannot be interleaved with the other units in a
   matched layout. Every core resistor is now made of one rhigh unit
   (w = 0.5 um, l = 3.64 um, about 11.1 kOhm) in whole numbers: 6 for
   R_ptat, 45 for each R_ctat and 35 for R_out, so K = 7.50 and
   R_out / R_ctat = 0.778. The drift moves by about 100 ppm/C for each unit
   of K, so three units in R_ptat were too coarse (``signoff sim
   signoff/plavr.toml drift``, counts written into the netlist by a sweep
   that is not kept):

   ===============  =====  ================  =====================
   Units            K      tt drift (ppm/C)  ss_cold, ff_hot
   ===============  =====  ================  =====================
   3, 22, 17        7.33   38.7              34.6, 33.2
   3, 23, 18        7.67   26.7              30.5, 32.1
   5, 37, 29        7.40   23.4              19.2, 18.1
   4, 30, 23        7.50   8.7 (VREF 0.787)  5.8, 5.0
   6, 45, 35        7.50   6.5 (VREF 0.798)  3.9, 3.5
   ===============  =====  ================  =====================

   The last row is kept. VREF is 0.798 V at tt and 0.800 V at ss_cold and
   ff_hot, and VOUT is 1.195 V at tt and 10 mA (``signoff sim
   signoff/plavr.toml function``).

Start-up
--------

Crude reference collapsed into the filter
   The start-up reference was a diode at 0.1 uA, and the preset switch tied
   it to the 10 pF filter node, which leads through 1.8 MOhm and R_out to
   ground while the core is off. vpre sat at 0.37 V and crept up with a
   50 us time constant. The diode now runs at twice the reference current
   (about 1.2 uA), through a switch that opens at the release.

Injected bias leaked into vout
   The first cut pushed the start-up bias into icopy. While vout was still
   low, the drain junction of the core's copy leg (an sg13_lv PMOS whose
   well is vout) clamped icopy near 0.42 V, so at ss_cold the error
   amplifier got almost no tail current and vout rose at 1 mV/us. The start-up
   now feeds the error amplifier tail and sinks from the buffer diode
   directly.

Error amplifier could not slew its lag capacitor
   The lag-lead network (3.5 MOhm and 100 pF to vio) lets the amplifier move
   the lag node only through 3.5 MOhm, so pulling ea down by 2 V at start-up
   took hundreds of microseconds. The start-up sinks 6 uA from the lag node
   and clamps it one pass-device VSG and one follower VSG below vio until the
   release, so the capacitor is near its running level when the amplifier
   takes over.

Lag clamp loaded the amplifier after the release
   The clamp stack stayed connected after the release and fed current into
   the lag node whenever ea sat lower than the clamp, at 10 mA. The load
   regulation at ff_hot was 19 mV. A PMOS switch, opened by the released
   signal, now disconnects the clamp, and the same run gives 6.6 mV.

Start-up nodes floated after the release
   Once the core ran, pinj, vpre, c1, c2, p1 and p2 carried no current, so
   their level was whatever the start-up left. A 3 ms transient operating
   point with 100 ns steps at ss_cold and 10 mA left pinj at 2.257 V, vpre
   at 0.311 V, c1 and c2 at 2.442 and 2.182 V and p1 and p2 at 0.686 and
   0.300 V (vio 2.695 V). pinj biases xmpi, which feeds the amplifier tail
   from vio, so the DC rejection depended on the history. Each node now has
   a holder. Long PMOS from the reference mirror (about 75 nA) hold pinj, c1
   and c2 at vio, a long NMOS from nb (about 60 nA) holds vpre at ground,
   and two NMOS gated by the hold timer empty the preset clamp. They take a
   twentieth of the start-up currents while it acts, and carry no current
   once their node sits at its rail. The same run now gives pinj, c1 and c2
   at vio, vpre at 8 nV and p1 and p2 at 0 V. The start-up draws 1.15 uA
   from vio after the release at ss_cold and 2.2 uA at tt, most of it the
   reference string, the nb bias and the standing follower bias.

Ideal load current pulled vout below ground
   An ideal 10 mA sink on vout drove the output to -0.9 V before the pass
   device turned on, and the core's mirror then sank the amplifier's bias.
   The function and start-up benches load the output with 10 mA that folds
   back below 0.5 V, as logic does.

Solver
------

Operating points fell into a transient start at load and temperature
   With only the main nets as nodesets, the operating point at 1 mA and
   10 mA failed and fell back to a transient operating point that took
   minutes and then missed the running state. A table of running-state
   nodesets for each corner replaced them for a while. It is gone now,
   because it did not converge at ff_hot and was typed without a generator.

No operating point at ff_hot
   From the nodeset table, Newton at ff, 3.6 V and 85 C hit NaN in the
   npn13G2 self-heating limiter on its first solve, and gmin stepping,
   source stepping and the transient operating point all failed after it.
   Every static bench now takes its operating point from ngspice's
   transient operating point, ``optran 0 0 0 1.1u 3m 0``: a 3 ms start-up from
   zero with the supplies at their DC values and no Newton from a guessed
   start. With the start-up nodes defined (see Start-up) this reaches the
   running state at tt, ss_cold and ff_hot. The psrr bench at ff_hot gives
   66.8 dB at DC and 50.5 dB at 100 kHz (``signoff sim signoff/plavr.toml
   psrr --corner ff_hot``, extracted core), and the loop bench 73.8 degrees
   worst, at no load (``signoff sim signoff/plavr.toml loop --corner
   ff_hot``).

Transient operating point, step and length
   The node voltages that the transient reaches no longer depend on its
   step. At ss_cold and 10 mA every node of the 100 ns and the 1 us runs
   agrees within 4 uV. The DC rejection read from them does depend on the
   step, because ngspice linearizes the circuit at the last accepted time
   point. Copies of the psrr deck at ss_cold, 10 mA and 10 mOhm, run by hand
   with ngspice, gave:

   .. list-table::
      :header-rows: 1

      * - Start
        - psrr_dc
      * - 100 ns steps, 3 ms
        - 54.1 dB
      * - 200 ns steps, 3 ms
        - 57.3 dB
      * - 1 us steps, 3 ms
        - 58.15 dB
      * - 1 us steps, 6 ms
        - 58.20 dB
      * - 10 us steps, 1 ms
        - 57.3 dB (VOUT 1.1997 V, not settled)
      * - 10 us steps, 3 ms
        - 58.40 dB
      * - 10 us steps, 6 ms
        - 58.45 dB
      * - Newton from nodesets on every net, copied from the 1 us run
        - 58.48 dB

   The Newton figure is the settled one, and the old nodeset table gave
   the same 58.5 dB. The phase margin does not move: 57.31 degrees at
   ss_cold, 10 mA and 10 mOhm with 1 us or 10 us steps and 3 or 6 ms. Steps
   of 5 or 10 us, or a 50 us supply ramp in the transient, made the npn13G2
   self-heating limiter get NaN in some runs (one of twelve loop runs at
   ss_cold, six of twelve at tt with the ramp), so the benches use steps
   near 1 us for 3 ms (see the next entry for the exact step). Each AC,
   noise and operating-point command repeats the transient from zero. The
   DC rejection also moves with the step at the other corners, by more than
   at ss_cold: ``signoff sim`` of psrr at 10 mOhm gave 70.6 and 71.3 dB at
   tt and 67.1 and 77.3 dB at ff_hot with 1.1 and 1 us steps, and 57.9 and
   58.1 dB at ss_cold, where the limit is closest. Every one of these holds
   the 50 dB limit, but the DC figure is known only to within this spread
   until a Newton polish from the transient's state is possible.

Self-heating limiter NaN in the transient start
   The transient operating point fails now and then with "The temperature
   limiting function received NaN", followed by "Transient op failed,
   timestep too small". The instance that the run names moves about: the
   start-up detector xqd2 in most runs, core units in others, and a copy
   with self-heating off in the detector only moved the trouble to a core
   unit. The failure depends on numerical detail and not on the state that
   is reached. At three failing regulation points (samples 1, 4 and 5 at
   -40 C and 3.3 or 3.6 V), steps of 0.9, 1.1 and 0.5 us started where 1 us
   failed, and every node agreed, while a 10 us supply ramp or 2 us steps
   failed some of them. With 1 us steps the static benches of ``signoff sim
   signoff/plavr.toml loop bgloop psrr noise drift --corner
   tt,ss_cold,ff_hot`` failed one of 36 loop runs (ss_cold, 10 mOhm, no
   load) and the drift run at tt. With 1.1 us steps every one of those runs
   started, so the benches use 1.1 us. A DC temperature sweep that starts
   from the transient operating point stalled in the same way at every
   corner, so the drift bench takes a separate operating point at each of
   its twelve temperatures, and the regulation bench one for every
   temperature, supply and load, each from its own start. Both are command
   benches that retake a start failing in this way at the next step of
   1, 1.1, 0.9, 1.2, 0.8, 1.3 and 0.7 us. A plain deck cannot retry,
   because any ngspice error voids a run, and every change to a cell moves
   the points where this happens: with the pr capacitor of the next entries
   one of twelve loop runs at ss_cold (0.1 Ohm, 10 mA) and the drift run at
   ff_hot stalled. The single-point static decks (loop, bgloop, psrr,
   noise) therefore run through ``scripts/started_deck.py``, which runs the
   plain deck on signoff's header and netlist at its own 1.1 us step and
   retakes a stalled start at the next step of the same list. The stalled
   loop run then started at 1 us and gave 57.3 degrees worst at ss_cold,
   as before.

Regulation sample 2 at -40 C
   Sample 2 lost its running state (vref 0.09 V) only when the DC walk
   started from the nodeset table. Started from zero by a transient (rail
   to 2.7 V in 10 us, no load, code 8, -40 C, mismatch sample 2, a deck run
   by hand with the bench's header) it holds the running state: at 3 ms
   VOUT is 1.19995 V and vref 0.7998 V, and vref stays at 0.7998 V from 1 to
   3 ms.

Regulation loop
---------------

Floating amplifier input at high frequency
   With only 2 MOhm to its source, the + input was bootstrapped to the tail
   above about 200 kHz by the input device's gate capacitance, which cost
   about 20 degrees at the 10 mA crossover. The reference filter's 10 pF
   capacitor on vref_f is needed for the loop, not only for noise.

Slow long-channel mirrors
   With L = 8 um in the output mirror and fold devices, mirror poles sat
   near 330 kHz. The PMOS output mirror uses L = 2 um, and the NMOS devices
   stay long only where the gain needs it.

Fold device on the rail
   A short (L = 2 um) NMOS fold device dropped DC rejection to 46 to 49 dB,
   because its drain follows vio through the PMOS diode. A narrow L = 8 um
   device restores 58 to 77 dB.

Slow tail after start-up
   The lag network (3.5 MOhm, 100 pF) leaves a tail of about 1 mV that
   lasts beyond 1 ms after start-up. In the review trial VOUT at tt and
   10 mA read 1.1985 V at 1 ms and 1.1997 V at 3 ms. The function bench now
   runs for 3 ms and averages the last 50 us. The network was left as it
   is, because the lag zero sets the phase margin at no load. With the
   present circuit the trim transient of the regulation bench reads
   1.1959 V at 1 ms, against 1.1967 V from the function bench at 3 ms (tt,
   10 mA, ``signoff sim``, extracted core), so the datasheet asks you to
   wait 3 ms before the trim reading.

Lag zero too close to the no-load crossover at ff_hot
   With Rz = 2.5 MOhm the no-load margin at ff_hot was 50 degrees, because
   the zero and the crossover both move with the rhigh sheet. Rz = 3.5 MOhm
   gives 63 degrees.

Current-limit loop
   The limit loop sees Rz at ea, so it has high gain at high frequency. A
   3 MOhm and 10 pF filter in front of the limit transconductor gives 57
   degrees or more with the core off. A second, unfiltered transconductor
   (XMfast, 1u/4u with 200 kOhm degeneration) on the same sense node trips
   about 0.3 V above the filtered one and shares its lift mirror. It stays
   off in normal operation, so the regulation loop does not see it (loop at
   tt, ss_cold and ff_hot, ``signoff sim``, schematic: 69.2 and 57.3 degrees
   worst at tt and ss_cold, unchanged).

Settled short current near the top of the window
   A run 20 us into a short at ff, 2.7 V, 85 C found about 63 mA, above the
   20 to 60 mA of the plan. That figure is taken while the 5 kHz filter is
   still charging. The shorted-output run (``make short``, schematic)
   averages the last 10 us of a 200 us short and gives 47.8 mA at ff_hot and
   42.2 mA at ff, 2.7 V, 85 C, from 10 mA and from no load.

Hard short from 10 mA
   The amplifier pulls ea to ground within 1 us of the short, before the
   filtered limit acts, so the pass current peaked at 156 mA for about 8 us
   at ff_hot with the pass VSG at 2.89 V (short bench, ff_hot, 10 mA,
   ``signoff sim``, schematic). The unfiltered path now lifts ea as soon as
   the pass current passes about 75 mA. The same run peaks at 95 mA for
   less than 0.5 us, holds near 75 mA until the filtered path takes over
   about 15 us later, and the pass VSG stays below 2.30 V.

Gate-drain voltage of off devices
   At 3.6 V the trip devices of the current limit, the sense copy and the
   pass device itself see up to 3.6 V from gate to drain when they are off
   and vout is low. This cannot be avoided for a PMOS pass device with its
   gate at vio and its drain shorted, and the kit rates the gate-source
   voltage at 3.3 V. The shorted-output run therefore checks the
   gate-source voltage against 3.3 V and every terminal pair against
   3.6 V. An NMOS cascode with its gate on vio was tried on the trip drains,
   and was dropped because its gate sees 3.6 V against its bulk.

Short edge stopped the solver
   With the short closing in 100 ns, the run at ff, 2.7 V, 85 C and no load
   stopped at the corner of the edge with "timestep too small" on a core
   npn13G2 of the extracted core (``make short``). A copy of the run with a
   1 us edge, with a 100 ns largest step, or with a 20 ns print step was
   tried, and only the 1 us edge ran through, so the short now closes and
   opens over 1 us. The current limit then bounds the first peak at 60.7 to
   79.8 mA, against 95 mA with the 100 ns edge.

Start-up node kicked above vio after a short
   In the same run at ff_hot and no load, pinj rose to 3.6008 V while vio
   was 3.5800 V, about 17 us after the short released, so the drain-source
   voltage of xstartup.xmq reached 3.601 V against the 3.6 V bound on any
   terminal pair (``make short``, extracted core). pinj is held only by the
   75 nA leaker xmlj, and the release edges (released rising by 3.4 V, h
   and c2 with it) couple through the long gates of xmpq, xmph and the
   leakers into pr, which rose by 48 mV, and from pr through the gate of
   xmlj into pinj. The first fix, 1 pF from pinj to vio, met the bound
   (3.600 V), but the whole CI run on that circuit lost two runs to the
   solver (the drift run at tt, with the self-heating NaN of the transient
   start, and start-up sample 5 at ss_cold, timestep too small on the
   detector npn13G2 at 60 us), so it was taken out. The second fix treats
   the cause: 2 pF from pr to vio (xcpr) holds the mirror gates against
   the release edges. pr now rises by 33 mV, pinj stays below vio
   (3.59993 V at most, at 1.08 ms), and the largest terminal pair is
   3.59998 V, the drain of xmvs at vio (``make short``, extracted core).
   The capacitor adds about 6 us to the reference's response to a rail
   step through the 3 MOhm string, which start-up does not notice. That
   circuit again moved the solver's NaN into one run, the drift run at
   ff_hot, so the drift bench is now a command bench like the regulation
   bench, with one run for each temperature that retakes a stalled start
   at the next step (``scripts/drift.py``).

Far trim codes slow the function bench
   A trial fault that exchanged trim2 and trim3 at the divider (code 4 in
   place of 8) gave 1.1588 V at tt and 10 mA, but its no-load function run
   was still running after 10 CPU minutes with singular-matrix warnings on
   divider string nodes, and an earlier trial at code 1 and 10 mA stopped
   at 25 us with "timestep too small" on the start-up detector (``signoff
   sim signoff/plavr.toml function --corner tt``, on a patched copy). The
   planted circuit fault is therefore aimed at the psrr bench instead (the
   error amplifier's fold device drawn with L = 2 um, which gives 41.7 to
   46.8 dB of DC rejection). Start-up at codes far from 8 is not yet run by
   any bench.

Lag capacitor returned to ground
   The fault that the model must see returns the lag capacitor of the error
   amplifier to vss instead of vio. The transistors' rejection at 100 kHz
   and 10 mA then falls from 48.4 to 32.7 dB at tt, which still holds the
   25 dB limit of psrr_100k, while the model, whose ea node follows vio
   through the lag network, predicts 50.4 dB. The model row fails with an
   error of 17.7 dB (``signoff sim signoff/plavr.toml model --corner tt``
   on a patched copy, extracted core), so the fault is aimed at the model
   bench (lag_to_ground in ``signoff/plavr.toml``).

Divider
-------

String resistance too high at the cold corner
   With 0.8 um segments the string was 252 kOhm at tt and 357 kOhm at
   ss_cold. The segments are 0.7 um, 224 kOhm at tt.

Half a unit for exactly 1.5 x VREF
   A ratio of exactly 1.5 needs 187.5 units. Two units in parallel make the
   half unit, so the string uses one segment size throughout.

PSRR model
----------

The model bench (``scripts/model_bench.py``) cuts the blocks out of the top
level, holds every net they share with the rest at the running level of
the whole regulator at 10 mA, and fits the model's parameters to their AC
curves. The figures below are from ``signoff sim signoff/plavr.toml model``
at the corner named, with the extracted core, unless an entry names a hand
run.

Reference pulled by vio
   A first model with no reference path, in hand-run block decks, gave
   78.2 dB of DC rejection at tt against 70.6 dB from the psrr bench. The
   reference run (core, bandgap amplifier, filter, start-up and bias, with
   vout and vio held) shows vref moving by 107 ppm of vio, and a copy in
   which only the start-up's vio is held still shows none. The error
   amplifier's gain of 1097 turns this into 0.118 of vio at the pass gate,
   more than the 0.083 that the gate path itself misses at DC, so the
   start-up's coupling into the core sets the DC rejection. vref moves by only 0.0138 of vout. The model
   carries both pulls, and its DC figure then lies within 0.5 dB of the
   psrr runs at tt (70.8 against 71.3 dB).

Unity-gain frequency of the ea node from the gain fit
   Taken from the fitted gain as A0 x fp1 x fp2 / fz (42.6 MHz at tt), the
   ea node's unity-gain frequency put the share of vio that ea misses
   0.8 dB low at 100 kHz on the amplifier run's curves. The supply curve
   sees about 12% more capacitance at ea than the gain's pole implies, and
   a fit of the gain with a third pole gives the same 43 MHz. Below about
   30 kHz the lag node's own capacitance adds to that of ea as well. The model now fits the
   unity-gain frequency to the supply curve of the amplifier run itself
   (36.6 MHz at tt, 0.47 dB from the curve at 100 kHz).

Transient start and DC rejection
   The model's DC figures come from Newton solutions of the blocks at the
   running levels, so they do not move with the start's time step as the
   transistors' do (67.0 dB from the model at ff_hot, against 77.3 and
   67.4 dB from the two regulator runs at 10 mOhm and 0.5 Ohm). The row
   model_psrr compares the figures at 100 kHz only, where the start's step
   moves little (48.37 dB from the psrr bench with 1.1 us steps and
   48.36 dB from the model bench's run with 1 us steps, tt, 10 mOhm). The
   model's largest error there is 0.45 dB at tt, 0.13 dB at ss_cold and
   0.23 dB at ff_hot.

Layout of the bandgap core
--------------------------

Metal2 pads under the minimum area
   The first drawn core gave 311 M2.d and 7 M3.d faults in the kit's DRC
   deck (``signoff run signoff/bandgap_core.toml --only drc``). The via
   landing pads were 0.36 um square (0.130 um2) against 0.144 um2, and so
   are the Metal2 pads that Magic's rhigh generator puts on every resistor
   head (0.36 x 0.37 um). The pads are now 0.38 um square, and each head
   gets a 0.4 um Metal2 patch. The same run then gives zero errors.

Resistor interleave left R_ptat off centre
   The first interleave filled the row slot by slot with the string that
   lagged most behind its share. Its six R_ptat units ended with their
   centroid five units (4.9 um) left of the row centre, so a gradient
   along the row would move K. Each string now takes the slots nearest its
   evenly spread places, and the two R_ctat strings take turns where their
   places coincide. Every centroid then lies within 0.03 units of the
   centre.


Bandgap loop through the extracted core
   With the extracted core inside the regulator, the bandgap loop has
   69.8 and 69.6 degrees at tt, 65.7 and 66.4 degrees at ss_cold and
   71.9 and 70.8 degrees at ff_hot, at no load and 10 mA (``signoff sim
   signoff/plavr.toml bgloop --corner tt,ss_cold,ff_hot``, extracted core).
   The core's own configuration first listed the nine undrawn blocks with
   an empty layout, so signoff held the row core_loop_extracted to the
   schematic, as its manual says for a bench that uses an undrawn listed
   cell. The configuration now lists only the core, and the bgloop deck
   includes the undrawn blocks' schematics after the top level (the
   regulator's runs drop those lines, since signoff supplies the blocks
   there). The row is then met on the extracted core. DRC, LVS (171 devices and 7 ports)
   and extraction (378 fF of wiring) pass, and the area is 9732 um2.

Power-down mode
---------------

The figures in this section are from ``signoff sim signoff/plavr.toml``
runs of the wake-up and start-up benches with the extracted core, and from
block decks of the enable and power-good blocks that are not kept in the
repository.

Input edge pulled a node below ground
   In the first enable block a 100 ns fall of en from 3.6 V coupled through
   the gate-drain capacitance of the 1u/100u input device and pulled its
   drain to -0.6 V at ff_hot, which put 4.2 V across the load device above
   it and 3.05 V gate-source across the first inverter. A 4 MOhm, 0.5 pF
   filter in front of the input gate slows the edge to about 4 us, and the
   largest gate-source voltage of the block fell to 2.54 V.

Cross-coupled level shifter overshoot
   The first drive of enh was a cross-coupled PMOS latch with cascodes.
   At the en falling edge its inner node dipped below the floor rail and
   gave 3.28 V gate-source at ff_hot. enh is now pulled up by a mirror of
   the start-up reference, which exists only while enabled, and pulled
   down through a PMOS cascode on the floor rail, so no node of the drive
   is left to overshoot.

Power-good decision node floating in power-down
   With the core off, the comparator's decision node floated near 0.6 V
   and the inverter on it drew enough to pull vhi from 2.2 to 1.56 V at
   tt, against the 0.1 uA that feeds vhi in power-down. disl now pulls the
   decision node low.

vhi collapsing at the disl edge
   vhi fell from 2.7 to 1.4 V within 0.5 us of en falling. The gate charge
   of disl (the 20u/0.6u discharge device alone about 60 fF) came from a
   0.2 pF reservoir. The discharge device is now 4u/0.6u (about 500 Ohm,
   1 uF below 0.1 V in about 1.5 ms) and the reservoir 1.4 pF.

Power-good bias on vhi after a short en pulse
   After a 20 us en pulse the output, and with it the core, is still up,
   so the power-good mirrors kept drawing 0.3 to 0.5 uA from vhi while
   only 0.1 uA fed it, and vhi sat at 1.6 V. A switch driven from disl now
   stops the mirror feed while en is low.

Power-good latch released at power-up
   The release latch powered up released in a start-up with en tied
   high, so pgood rose with the output at 0.74 V. No node pulled the latch
   back until the core current came, and hold, which gates its set path,
   cannot reset it. The start-up's preset, high from the start of every
   start-up until the release, now holds the latch reset.

Power-good release margin
   With the release at 0.96 of vref, the output at the release was 0.952
   of its final value at ss_cold for mismatch sample 4 of the start-up
   bench, because vref is still settling when the output passes the
   threshold. The release now sits at six of the fifteen offset units,
   about 0.970, and the fall stays at 0.925.

Solver stalls at the en edges
   With the new blocks, transients stopped with "timestep too small" in an
   npn13G2 of the core or of the start-up detector, after "the temperature
   limiting function received NaN". Three causes were found and mended.
   First, the discharge held the output at 0 V, so the core sat at zero
   current when the enable logic switched, and every simulation now takes
   ``trtol=1`` (steps on a truncation error a seventh of the default,
   in the ``[spice]`` options of both configurations), which also cleared
   a transient start of the drift bench at -40 C,
   with which the wake-up from 0 V passed where 50 to 500 ns largest steps
   all failed. Second, emptying the hold timer with en low closed the
   preset while the reference mirror still ran, because the reference
   gate takes tens of microseconds to reach vio once the string opens. The
   wake-up after a 20 us pulse then stalled at that edge at every largest
   step from 50 to 500 ns. en low no longer empties the timer, and on the
   en rising edge the start-up's own detector re-arms the start-up when the
   core has stopped (see P5 in the design review). Third, a start-up with
   a 1 ms ramp at ff_hot still stalled once at 341 us, so every transient
   bench now runs through ``scripts/started_deck.py``, which takes a
   stalled transient again with first-order integration (``maxord=1``) and
   then with smaller largest steps.

Floor rail and vhi clamp for the cold, high-rail crossing
   At ss, -40 C and 3.6 V the four-diode floor rail sank to 0.31 V, so the
   enh drive cascode xmkh saw 3.3 V gate-source, and the enabled vhi clamp
   reached 2.94 V (finding F2 of the design review). The floor is now three
   diodes and the enabled vhi clamp has 4u/2u diodes. The first try of this
   change made a start-up at tt and no load take more than ten times as
   long, on the solver described below; on KLU it takes 40 s for the four
   start-up runs at ff_hot, every row of the start-up bench met. The
   hv_gate_stress_cold row runs the stress bench slow and cold at 3.6 V.

Lag clamp switch overstressed at every rail ramp
   Ten microseconds into a rail ramp to 3.6 V at ff_hot, and again at the
   wake-up, the preset held the start-up node released at ground while c2
   followed vio, so the lag clamp switch xmcs saw 3.59 V gate-source
   (finding F5). Three 2u/1u diodes from c2 to released, against the
   1u/1u pull-down xmnq, brought it only to 3.29 V: xmnq drew so much
   through them that they stood near 3 V. A floor three 4u/1u diodes below
   vio, against xmnq at 1u/10u, gave 2.70 V at ff_hot but 3.13 V at ss,
   -40 C and 3.6 V, where the diodes are slowest, and at ff_hot it left
   released only about 0.5 V below c2's clamp level, so xmcs was barely on.
   The clamp now runs from c2 again, three 8u/1u diodes, against xmnq at
   1u/40u (at most about 2 uA). Since lag, when it is the higher terminal,
   pulls c2 up through xmcs, the clamp follows the higher terminal, and
   xmcs is fully on at the clamp level. The stress bench, which now scans
   from the start of the rail ramp, gave 2.70 V at ff_hot and 2.92 V at
   ss, -40 C and 3.6 V (``signoff sim signoff/plavr.toml stress``), the
   worst device at ff_hot now an inverter of the power-good block on vhi,
   and the start-up bench met every row at every corner.

Simulation
----------

The figures in this section are from the run folders of a clean-clone
``signoff run`` and from ``signoff sim signoff/plavr.toml`` runs at tt, with
the extracted core.

Two thirds of every run in the default solver's factoring
   After the power-down blocks went in, the clean-clone CI run did not end
   within its two hours: the loop, regulation, wake-up and enable benches
   took from 10 to over 30 minutes a run. The ngspice statistics of a
   function run at tt gave 113 s of 162 s in matrix factoring with the
   default Sparse 1.3 solver and 4 s with KLU, with the same figures to
   six digits. Both configurations now solve with KLU. KLU breaks
   ``.noise``, so the noise decks ask for the default solver.

Transient starts on KLU crawl at steps near 1 us
   On KLU a start by ``optran`` at 0.9 to 1.3 us steps either stopped
   within a second on a singular matrix or crawled for twenty minutes,
   where the default solver failed in about a minute. A start is therefore
   first taken from a settling transient: the deck as a transient from
   zero with its rail ramped over 10 us, on KLU, then Newton on the default
   solver from every node of its last point, checked against the
   transient's output within 5 mV. This took a loop run at tt from about
   20 minutes to 24 s (12 runs in 4 min 44 s of CPU), and Newton lands on
   the DC point, not where the lag network has got to after 3 ms. In the
   loop runs at ff_hot and ss_cold Newton from the same point did not
   converge, and at ff_hot neither with up to 2000 iterations, gmin
   stepping nor a shunt of 1 TOhm on every node, so there a start falls
   back on ``optran``, on KLU at 0.1 to
   0.25 us steps, which passed where the longer steps failed, then on the
   default solver at the longer steps.

Regulation points by operating point took half an hour a sample
   Each of the 36 points of a regulation sample was an operating point
   with its own 3 ms start, so a sample took more than 20 minutes even
   from settled transients. The sweep now runs one transient a
   temperature that steps the supply and the load through the six points,
   holding the first 2 ms and each other 1 ms, and reads the output as its
   mean over the last 50 us of each, settled to 0.5 mV as the trim
   readings are. At -40 C, 2.7 V and no load this read 1.20314 V where the
   operating point gave 1.20311 V. A sample takes about 8 minutes, six
   transients of about 70 s and the trim search.

Regulation sweep released the load at no load
   The first order of the sweep went from 10 mA to no load at 3.3 V. The
   regulator cannot sink current, so the output, lifted by the load
   release, came down only through the few microamps the output draws
   itself, and at 27 C drifted 0.70 mV in the last 50 us of the
   segment in all eight samples of the clean-clone CI run. The sweep now
   starts at 3.6 V, steps down to 2.7 V at no load, then takes 10 mA and
   steps back up, so it never releases the load or raises the supply at
   no load. ``signoff sim signoff/plavr.toml regulation --corner tt`` then
   met the row in all eight samples, 0.874% worst.

Block operating points at ss_cold
   The model bench's block deck of the error amplifier, buffer and pass
   gate, whose operating point is Newton alone with its nets held at the
   levels of the whole regulator, met a singular pivot on KLU at ss_cold
   in the clean-clone CI run, and failed on the default solver as well:
   the inner nodes of the start-up's new clamp diodes from c2 to released
   are defined only by leakage once released sits at vio. Such block
   decks now run on the default solver with a 1 TOhm shunt on every node
   (1 pA a volt), with which the deck's operating point took under a
   second; the bench still checks the block's levels against the
   regulator's.

Planted pass-gate pull-up fault not caught
   With the buffer's power-down pull-up on pgate left out, the power-down
   bench gave the same supply current, output and pgood level to three
   digits at every corner in the clean-clone CI run, so within 5.5 ms of en
   low something else holds the pass device off. A ``signoff sim`` of the
   power-down bench at tt on a patched copy, with pgate, buf and ea
   written out, shows what: at en low ea goes to vio and the follower
   turns off, while the bias still flows from the running core, so the
   buffer's 6 uA pull-up mirror takes pgate to 3.300 V within 10 us;
   once the core has stopped, buf rises only to 2.97 V and the mirror's
   leakage keeps pgate at 3.299 V for the 5.5 ms. The mode-change bench
   on the same copy at tt, where the rail ramps with en low, kept vout at
   70 uV: the pass device's gate-source capacitance and the mirror's
   leakage carry pgate up with vio. So in this circuit the pull-up only
   duplicates what holds pgate already, and no row as built can see it
   missing. The fault stays in and is listed in ``signoff/pending``; a
   second planted fault, the output discharge left out, fails the
   power-down output row (1.13 V after 5 ms at tt, ``signoff sim`` on a
   patched copy; 1.09 to 1.15 V at the three corners in the clean-clone CI
   run).

Newton start that never ended
   With the planted short-channel fold fault, the psrr run at tt and
   10 mOhm stayed in its start by Newton from the settled transient for
   the whole 30 minutes that signoff allows a run, in the clean-clone CI
   run. Rerun at tt on a patched copy: the settled transient ends at
   1.054 V, Newton meets a singular matrix, and the deck's fallback, a
   1 ns transient start (``optran 1 0 0 1n 1n 0``), hits NaN in the
   npn13G2 self-heating limiter and did not end within 4 minutes. The
   Newton deck now starts with ``optran 1 0 0 0 0 0``, which leaves the
   transient start out: the same deck ended in seconds with "The
   operating point could not be simulated", and the run went on to the
   transient starts. A pytest test runs a deck with a floating node on
   this start and checks that no stepping or transient start follows. In
   the next clean-clone CI run the fault was caught at every corner
   (psrr_dc 41.9 to 47.0 dB), and the four planted faults took 869 s.

Drawn core's loop bench on the solver's own start
   The drawn core's configuration ran the loop deck through signoff's own
   transient start. On KLU, which both configurations now use, four of
   its six runs stopped with "Transient op failed, timestep too small"
   (ss_cold and more) in the landing CI run. It now runs the regulator's
   started bench (settling transient, Newton, then the retaken transient
   starts); the bench keeps the deck's own copies of the blocks that
   signoff's netlist does not hold, as this configuration lists only the
   core. ``signoff sim signoff/bandgap_core.toml bgloop`` then met
   core_loop_extracted at ss_cold with 65.4 deg at no load and 67.0 deg at
   10 mA.

Transient starts repeated for every analysis
   A ``signoff run --only spec`` of the regulator's configuration on a
   clean worktree took 2808 s, with other simulations sharing the cores
   for part of it. Summed over the runs, the loop bench took 6334 s, the
   regulation bench 4193 s, the model 2369 s, the noise 2123 s, the drift
   1134 s, psrr 1114 s and bgloop 990 s. At ff_hot every loop, bgloop,
   psrr and noise run and half the ss_cold loop runs fell back on the
   transient start, and ngspice repeats that 3 ms start for every
   analysis, so a loop run started three times (op and two ac) and a psrr
   run twice. The decks now leave their own op out: ``option
   keepopinfo`` writes the operating point of the first ac or noise
   analysis to the plot op1, where the bandgap check and the settled
   start's vout check read it. The ff_hot loop run gave the same
   73.7637 deg in 275 s instead of 353 s, and at tt the psrr, bgloop and
   noise figures and all 79 model figures were unchanged. Three things
   that did not help, each tried on the ff_hot loop deck: Newton from the
   settled transient also fails on KLU, with itl1=1000, a looser reltol
   or abstol, or spice3 gmin stepping; the models' inner nodes cannot be
   given nodesets ("Nodeset on non-existent node"), and ``.ic`` from the
   settled transient with a 20 to 100 us transient start left the lag
   network unsettled (34.2 and 83.3 deg against 73.8); a 1 ms transient
   start gave 74.42 deg and 1.5 ms 73.79 deg, so the 3 ms start stays.
   A larger largest step in the regulation sweep broke the interpolated
   output (its samples stopped at 0.83 and 1.86 ms), so that stays too.

Loop run over the time-out with three ESR values
   The phase-margin row now takes the worst of 10 mOhm, 0.1 Ohm and
   0.5 Ohm in one run, so a loop run whose Newton start misses falls back
   on six 3 ms transient starts, one for each ac analysis, and a retaken
   start repeats all six. In the clean-clone CI run on this change, the
   ss_cold no-load run stalled at 0.2 us steps after 12 minutes and had
   not finished at 0.1 us steps when the bench's 30 minutes ran out, and
   the four ff_hot runs took 25 to 29 minutes. Summed over their runs the
   loop bench took 9487 s and the regulation bench 7374 s, against 6334 s
   and 4193 s in the spec run of the previous entry, so the loop bench
   costs no more than before against the unchanged regulation bench. The
   loop bench's time-out is now 90 minutes.
