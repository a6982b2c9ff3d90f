Design notes
============

Each entry is a failure met while the first transistor-level PLAVR was
built, with its cause and the fix. Figures are from schematic simulations
at the corner named, made on the circuit as it stood before each fix, with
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
   minutes and then missed the running state. The benches now start the
   solver from the running state of a settled start-up, with the pass gate
   and lag node set for the load, and every temperature sweep starts at
   27 C, where that start converges, and runs up or down from there.

No operating point at ff_hot (open)
   The AC benches at ff, 3.6 V and 85 C stop without a running state: the
   npn13G2 self-heating limiter gets NaN in the first Newton solve, and gmin
   stepping, source stepping and the transient operating point all fail
   after it. Diagnostic copies of the psrr deck (operating point only, run
   by hand with ngspice, not through signoff) gave: ff at 60 C converged to
   the running state (VREF 0.802 V, VOUT 1.202 V); ff at 27 C and tt at
   85 C, both at 3.6 V, failed in the same way; with self-heating off in
   every npn13G2 the NaN went away, but the operating point still missed
   the running state (VREF 0.781 V, VOUT 1.037 V). So the NaN is not the
   whole cause, and the running-state nodesets for 3.6 V are not yet a
   start that converges. The four rows stay open without an ff_hot figure.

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

Divider
-------

String resistance too high at the cold corner
   With 0.8 um segments the string was 252 kOhm at tt and 357 kOhm at
   ss_cold. The segments are 0.7 um, 224 kOhm at tt.

Half a unit for exactly 1.5 x VREF
   A ratio of exactly 1.5 needs 187.5 units. Two units in parallel make the
   half unit, so the string uses one segment size throughout.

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


Bandgap loop through the extracted core (open)
   With the extracted core inside the regulator, the bandgap loop has
   69.8 and 69.2 degrees at tt, 65.5 and 66.0 degrees at ss_cold and
   71.9 degrees at ff_hot, at no load and 10 mA (``signoff run
   signoff/bandgap_core.toml``). At ff_hot and 10 mA the operating point
   fails (transient start, timestep too small), as in the open ff_hot entry
   above, so that point gives no figure. signoff also holds the row
   core_loop_extracted unmet while the other blocks in the bench have no
   layout, although the runs simulate the extracted core, so the row stays
   open. DRC, LVS (171 devices and 7 ports) and extraction (378 fF of
   wiring) pass in the same run, and the area is 9732 um2.
