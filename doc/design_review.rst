Design review
=============

The plan of PLAVR was reviewed by reading and hand calculation before any
circuit was drawn, and a second reading of the plan added cases S1 to S3.
Each finding below names the case that failed on paper, how serious it is,
what the design does about it, and the bench or run that covers it. A row
that says *pending* is listed in ``signoff/pending`` until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Core ratios for a silicon bandgap (K = 10, R_out/R_ctat = 0.66) give
       about 500 ppm/C on the kit's npn13G2 model (EA = 1.056 eV) with rhigh
       falling 2300 ppm/K.
     - Serious
     - K = R_ctat/R_ptat near 7 and R_out/R_ctat near 0.78, final ratio set
       from a temperature sweep of the core with its amplifier.
     - ``drift`` bench at every corner (row drift), ``regulation`` bench.
   * - R2
     - With 1 and 8 npn units the 10% area sigma of every npn13G2 instance
       gives about 8% untrimmed 3-sigma spread against a 6% trim reach.
     - Serious
     - Q1 is 4 units and Q2 is 32 units, each its own instance. The bandgap
       amplifier input devices are 50 um2 or more.
     - ``regulation`` bench with eight mismatch samples (rows regulation and
       untrimmed_spread).
   * - R3
     - The start-up releases on its own kick, because the kicked mirror
       gate makes the copy leg conduct whether or not the core holds itself.
     - Serious
     - The kick stops as soon as a separate npn13G2 with its base on va
       conducts, and the preset is released only after a hold timer has run
       with the kick off. The timer is reset whenever the kick returns.
     - ``startup`` bench at every corner, both ramps and both loads, with
       the output at release printed.
   * - R4
     - A shorted output at ff_hot leaves the pass device fully on, over its
       3.3 V gate rating and with no current bound.
     - Serious
     - ``current_limit`` lifts ea above 20 to 60 mA. The start-up biases the
       amplifier and buffer while the core is off, and its control nodes are
       currents into diode clamps of about 2 V, so that its own devices stay
       under 3.0 V.
     - ``make short``, recorded in ``doc/shorted_output.rst``.
   * - R5
     - The lag capacitor of the error amplifier can leave about 2.2%
       overshoot after release at ff_hot with no load.
     - Minor
     - The error amplifier already regulates against the start-up reference
       before the release, so its lag capacitor sits near its running level.
     - ``startup`` bench (rows startup_settle and startup_peak).
   * - R6
     - A 0.1% line share needs 57.5 dB of DC rejection, and 56 dB was
       budgeted.
     - Minor
     - DC rejection budget of 58 dB at tt, line share 0.12%.
     - ``psrr`` bench (row psrr_dc) and ``regulation`` bench.
   * - R7
     - Above the lag zero the amplifier gain is gm x R_z, and with the RC to
       vss the pass gate does not follow the rail.
     - Minor
     - The RC returns to vio, gain above the lag zero budgeted at 36 dB.
     - ``psrr`` bench (rows psrr_100k and psrr_100k_stretch).
   * - R8
     - Equal trim units give VOUT(k) = VOUT(8) / (1 - 0.008 (k - 8)), not a
       linear law.
     - Minor
     - The divider, the trim search and its tests use this law.
     - ``tests/test_trim.py``, ``regulation`` bench.
   * - R9
     - Each Q2 unit runs near 0.1 uA, below the 0.65 V lower VBE bound of
       the model header but inside its measured Gummel range.
     - Minor
     - None within the current budget. The datasheet's drift figure says so.
     - ``drift`` bench, datasheet note.
   * - R10
     - A lower trim code takes effect only as 14 to 18 uA discharges 1 uF,
       so a reading taken too early is one step wrong.
     - Minor
     - The trim search runs at 10 mA and checks that the output has settled
       before each reading.
     - ``regulation`` bench settling check, ``tests/test_trim.py``.
   * - S1
     - If the core never starts, the ea pull of the plan drives VOUT up at
       the current limit to the rail, since nothing regulates while
       vref_f follows fb.
     - Serious
     - The preset ties vref_f to a start-up reference (an sg13_hv diode
       below VREF), and the error amplifier, biased
       by the start-up, regulates VOUT near 1.5 times that level until the
       core runs. VOUT then stops rising whether or not the core starts.
     - ``startup`` bench with the peak output judged (row startup_peak),
       started from zero to the corner's supply (3.6 V at ff_hot).
   * - S2
     - At -40 C the core can rest with va = vb near 0.55 V, the npns nearly
       off and the R_ctat resistors carrying half the branch current, which
       passes a half-current copy test.
     - Serious
     - The start-up senses conduction of its own npn13G2 with its base on va,
       which only a running core gives, instead of the copy current.
     - ``startup`` bench at ss_cold, and the project row
       startup_cold_mismatch, which starts the regulator at ss_cold with eight
       mismatch samples.
   * - S3
     - The rejection and regulation rows are bound on the extracted core,
       but every bench simulates the schematic core.
     - Serious
     - The drawn bandgap core gets a configuration of kind analog, and the
       models configuration takes its extracted netlist through its
       ``layout`` key, so that psrr and regulation simulate it and fail if it
       is missing.
     - ``signoff run signoff/plavr.toml`` (every bench reads
       ``build/layout/bandgap_core.gds``) and ``signoff run
       signoff/bandgap_core.toml``.

The first transistor-level regulator was then run whole and at the corner
crossings, and its cells and benches were read again. Findings V1 to V5
came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Every AC bench at ff_hot stops with "Transient op failed", and
       regulation sample 2 starts its DC walk at 27 C, 2.7 V and no load in
       a dead core (vref 0.09 V), because the static benches start the
       solver from a table of nodesets typed for each corner.
     - Serious
     - The table is gone. Every static bench takes its operating point from
       a 3 ms start-up transient from zero (``optran``), and the regulation
       bench takes one for every temperature, supply and load. Started from
       zero, sample 2 holds its running state at -40 C, 2.7 V and no load.
     - Rows phase_margin, bandgap_phase_margin, psrr_dc, psrr_100k,
       output_noise and regulation at every corner and sample in
       ``signoff run signoff/plavr.toml``.
   * - V2
     - The settled short current at ff, 85 C, 2.7 V was read as 63 mA,
       above the 60 mA of the plan, and a hard short from 10 mA peaks at
       145 mA because the amplifier pulls ea down through R_z before the
       filtered limit acts.
     - Serious
     - The 63 mA was read 20 us into the short, while the limit filter was
       still charging. The settled current is 41.7 to 47.2 mA. An
       unfiltered second path in the current limit, tripping 0.3 V above
       the filtered one, bounds the first peak at 61 to 80 mA with the
       short closing over 1 us, with the pass VSG at 2.38 V or less. The
       3.6 V bound on any terminal pair is missed by 1 mV (see the design
       notes).
     - ``make short`` at ff_hot and at ff, 85 C, 2.7 V, recorded in
       ``doc/shorted_output.rst``.
   * - V3
     - The lag network (3.5 MOhm, 100 pF) leaves a tail of a few millivolts
       that lasts a millisecond or more after a step and after start-up, so
       the function bench read VOUT 1.2 mV low at 1 ms.
     - Minor
     - The tail is kept, because the lag zero sets the no-load phase margin.
       The function bench runs 3 ms and reads the last 50 us, and the
       datasheet states the tail.
     - Rows output_typical and output_every_corner, datasheet.
   * - V4
     - ``benches/running.nodeset`` was typed out from settled start-ups by
       a script that is not in the repository.
     - Minor
     - Removed with V1.
     - V1's runs.
   * - V5
     - After the release pinj, vpre, c1, c2, p1 and p2 carry no current and
       float, so the running state depends on its history, and pinj biases
       an sg13_hv PMOS that feeds the error amplifier tail from vio (DC
       rejection at ss_cold 54.5 or 58.5 dB depending on how the operating
       point was reached).
     - Serious
     - pinj, c1 and c2 are held at vio by long PMOS leakers from the
       reference mirror, vpre is held at ground by a long NMOS from the nb
       bias, and p1 and p2 are emptied by switches driven by the hold timer.
       Operating points from 100 ns and 1 us starts then agree within 4 uV
       on every node.
     - Row psrr_dc at every corner with the operating point found by the
       bench itself.

Power-down mode
---------------

The plan of the power-down mode was reviewed by reading before any circuit
was drawn (P1 to P5). The circuits as drawn were then given to a reviewer
who had no part in them, who worked P1 to P5 through the netlists with
block decks of single blocks on the kit's models and ran none of the
regulator's benches (F1 to F3). The rows named below are project rows of
``signoff/plavr.toml``, which CI runs at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Until the release vref_f follows the crude reference and fb tracks
       it, so a comparator of fb against vref_f reads good with vout at
       about 0.54 of final, and falls again when vref_f moves to VREF: two
       releases in every start-up.
     - Serious
     - pgood compares fb with vref, the core's own output, which sets the
       final vout, and releases at 0.97 and falls at 0.93 of vref. The
       release latch is held reset while the preset is high, takes a set
       only with hold high and en high, and the comparator has no bias
       until the core runs. vref_f is not used, because until the
       low-noise filter's fast charge exists it is the crude reference at
       the release.
     - Rows startup_pgood, startup_pgood_once, wakeup_pgood,
       wakeup_pgood_once and modes_back_on_pgood.
   * - P2
     - A switch left on a gigaohm vref_f with a DC voltage across it, or a
       thin-oxide gate on it, shifts vref_f by millivolts.
     - Serious
     - Nothing new touches vref_f. The new load on vref is one sg13_hv
       gate. With today's 1.8 MOhm filter the preset switch leaks about
       5 uV onto vref_f. The rule belongs to the low-noise filter, which is
       not built yet.
     - Row regulation. The vref - vref_f row comes with the filter.
   * - P3
     - Control nodes swinging from ground to VIO put 3.6 V across sg13_hv
       gates at ff_hot.
     - Serious
     - en enters through an sg13_hv NMOS whose gate sits on vhi, a rail
       clamped below 3.0 V. Ground-referred switches swing between ground
       and vhi, the pull-ups on ea and pgate between vio and enh, which
       stops about a threshold above a floor rail three PMOS diodes below
       vio, and pgood is open-drain.
     - Row hv_gate_stress at ff_hot over a start-up, regulation, 5 ms of
       power-down and a wake-up, and row hv_gate_stress_cold on the same
       bench at ss, -40 C and 3.6 V (F2).
   * - P4
     - A fast-charge switch closed while the preset is closed makes the
       crude reference drive the core's output resistor and collapse.
     - Minor
     - No switch closes onto vref_f during the preset. The fast charge
       comes with the low-noise filter.
     - Rows startup_settle, startup_cold_mismatch and wakeup_settle.
   * - P5
     - Holding the preset high from vio in power-down costs about 1 uA at
       ff_hot against the clamp.
     - Minor
     - Nothing drives the preset in power-down. The start-up reference
       string is opened, so every mirror of it stops. en low does not empty
       the hold timer either: emptying it closed the preset while the
       reference was still decaying and the core still ran (see the design
       notes). On the en rising edge the start-up's own detector re-arms
       the start-up when the core has stopped, and hold drains through its
       clamp within about 5 ms at ff_hot anyway. The reviewer's branch
       count gives about 0.24 uA at ff_hot.
     - Row off_current at every corner, rows wakeup_settle and modes_off.
   * - F1
     - In power-down the start-up node ``released`` loses its pull-up and
       is leaked to ground, so the lag clamp switch xmcs reaches 3.0 V
       gate-source 2.7 ms after en falls at ff_hot and 3.6 V later. A
       power-down of 1 ms did not show it.
     - Serious
     - A PMOS gated by enh holds ``released`` at vio while disabled. The
       stress bench keeps en low for 5 ms.
     - Row hv_gate_stress.
   * - F2
     - At ss, -40 C and 3.6 V the four-diode floor rail sinks to 0.31 V, so
       the cascode of the enh drive sees 3.3 V gate-source while enabled,
       and the enabled vhi clamp reaches 2.94 V. This is a crossing, not a
       CI corner (ss_cold is at 2.7 V), and diode-stack rails are worst
       slow and cold.
     - Serious
     - The floor rail is three diodes and the enabled vhi clamp has 4u/2u
       diodes. A first try of this made the regulator's transients ten
       times slower on the default solver and was taken back; on KLU it
       runs at the speed of the rest (design notes).
     - Row hv_gate_stress_cold, the stress bench at ss, -40 C and 3.6 V.
   * - F3
     - With the fall at 0.922 of vref, one of 16 mismatch samples fell at
       0.9186, below the 0.92 of the plan.
     - Minor
     - The offset string is six units for the release, about 0.97 of
       vref, and fourteen for the fall, about 0.93.
     - The block deck of the review, and rows startup_pgood and
       wakeup_pgood for the release. No row drives vout down slowly.
   * - F5
     - Found by the stress bench, not by the reviewer: 10 us into a rail
       ramp to 3.6 V at ff_hot, the preset holds the start-up node
       ``released`` at ground while c2 follows vio, so the lag clamp switch
       xmcs sees 3.59 V gate-source. It predates the power-down mode. The
       shorted-output scan starts at 400 us and never saw it.
     - Serious
     - Three wide diodes from c2 to released, against a pull-down of at
       most about 2 uA, hold the gate of xmcs within about 1.6 to 2.6 V
       of c2, and lag, when higher, pulls c2 up through xmcs, so the clamp
       follows the higher terminal. Two earlier clamps are in the design
       notes.
     - Rows hv_gate_stress and hv_gate_stress_cold: the stress bench now
       scans from the start of the rail ramp, through the start-up,
       regulation, power-down and wake-up.
   * - F4
     - Not shown to fail: after an en pulse long enough for vout to sag
       to about 0.9 V while the core still runs, the start-up stays
       released and the amplifier starts from a large error without the
       preset, which might overshoot.
     - Minor
     - Covered by a run rather than a change.
     - Rows wakeup_settle and wakeup_peak with en low for 100 us at 0 and
       10 mA.
   * - F6
     - After power-down the en rising threshold is higher and rises with
       vio. A slow en ramp sees almost no hysteresis. pgood is not driven
       while vio is low.
     - Serious
     - Stated in the datasheet as conditions of use.
     - No row.
