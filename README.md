# PLAVR

PLAVR is a 1.2 V, 10 mA linear regulator macro on IHP SG13G2 for the always-on
core domain of a microcontroller. It runs from the 2.7 to 3.6 V I/O rail (vio),
drives an external 1 uF capacitor with 10 mOhm to 0.5 Ohm ESR, and holds 1.2 V
within 2.5% after a trim at 27 C from -40 to 85 C. Its reference is a
current-mode (Banba) bandgap on npn13G2 that runs from the regulator's own
output, so the reference sees the regulated 1.2 V and not the raw rail.
An enable pin turns it off to under 1 uA and discharges the output, and an
open-drain power-good pin says when the output is in regulation.

## Block diagram

```
 vio ──┬──────────────┬──────────────┬───────────────┬───────────────────┐
       │              │              │               │                   │
    startup ──tail,buf─► bias ─tail─► error_amp ─ea─► buffer ──pgate──► pass_device
    (crude ref,      ▲  (hv       ▲   │ lag        (PMOS      │           │
     npn detector,   │   mirror)  │   ▲ (RC to vio) follower) ▼           │
     lag clamp)      │ icopy      │   └── ea ◄── current_limit            │
       │ vpre,preset │            │ vref_f   fb ◄───── divider ◄──────────┤ vout ── 1 uF + ESR
       ▼             │            │                  (rhigh string,       │
   ref_filter ◄─ vref ─ bandgap_core ◄─gate─ bandgap_amp                  │
   (RC, preset         (npn 4:32, rhigh,     (lv NMOS pair)               │
    to vpre)            lv PMOS mirror)                                   │
                       └──────── powered from vout ◄──────────────────────┘
 trim0..trim3 (vout-level logic) ──► divider switch tree

 en ──► enable (clamped rail vhi, thresholds, switch drives) ──┬─► startup string, vout discharge
                                                              └─► ea and pgate pull-ups (enh)
 fb, vref, hold, preset ──► power_good (on vhi) ──► pgood (open drain)
```

| Port | Direction | Description |
|---|---|---|
| vio | supply | I/O rail, 2.7 to 3.6 V |
| vout | output | regulated 1.2 V, 0 to 10 mA, 1 uF external |
| vss | ground | ground and substrate |
| trim0 to trim3 | input | static trim code at 0 or vout level, code 8 (trim3 high) is the default |
| en | input | enable, high to regulate, 0 V to vio, low below 0.5 V and high above 1.2 V, no internal pull. Drive it with a fast edge, for example from logic, because a slowly ramped en has almost no hysteresis |
| pgood | output | open drain, released once the start-up has ended and vout is within 3% of final. Valid only while vio is within 2.7 to 3.6 V, below that it is not driven and follows its pull-up. Pull it up to vio, or qualify it with vio |

## Results

The bandgap core is drawn (`layout/bandgap_core.tcl`) and every bench
simulates its extracted netlist, with the other blocks as schematics with
estimated wire loads. The corners are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V,
-40 C, wcs passives and npn13G2) and ff_hot (ff, 3.6 V, 85 C, bcs passives
and npn13G2). The worst figures and the typical column come from one
clean-clone CI run (`.ci/run`, which runs `signoff run` on
`signoff/plavr.toml` and `signoff/bandgap_core.toml`) of this tree: the
worst over the corners and the bench parameters, with where it occurs, and
the worst at tt. The model rows come from the model bench `model`, which CI
runs at every corner: a Python model whose parameters come from block runs
at the same corner. The short-circuit rows (`make short`) and the line step
(`make curves`) run outside CI and were not rerun since the power-down mode
went in.

| Row | Limit | Worst figure | Where | Typical (tt) | Status |
|---|---|---|---|---|---|
| Output at code 8 (function.vout_v) | 1.128 to 1.272 V, 1.17 to 1.23 V at tt | 1.1967 to 1.2003 V | over the corners and loads | 1.1967 to 1.1976 V | met |
| Quiescent current (function.iq_ua) | at most 60 uA at tt | 35.7 uA | tt, no load | 35.7 uA | met |
| Output error after trim (regulation.error_pct) | at most 2.5% | 0.874% | tt, sample 2 of 8 | 0.19 to 0.87% over the samples | met |
| Output error after trim, model budget (model.model_budget_pct) | at most 2.5% | 1.35% | ss_cold, worst-case sum | 1.29% | met (model) |
| Untrimmed output error (regulation.untrimmed_pct) | reported | 3.28% | tt, sample 5 of 8 | 0.75 to 3.28% over the samples | reported |
| Start-up settling to 2% (startup.settle_us) | at most 200 us | 108.5 us | ss_cold, 10 mA, 10 us ramp | 79.2 us | met |
| Output at the pgood release, start-up (startup.pgood_fraction, project row) | at least 0.95 of final, one release | 0.9655 | ff_hot, no load, 10 us ramp | 0.9671 | met |
| Start-up at ss_cold with mismatch (project row) | at most 200 us | 122.8 us | ss_cold, sample 7 of 8 | | met |
| Start-up peak output (startup.vout_peak_v, project row) | at most 1.26 V | 1.212 V | ff_hot, no load, 1 ms ramp | 1.207 V | met |
| Loop phase margin (loop.pm_deg) | at least 50 deg | 56.9 deg | ss_cold, 10 mOhm, 10 mA | 69.0 deg | met |
| Bandgap loop phase margin (bgloop.pm_deg) | at least 50 deg | 65.4 deg | ss_cold, no load | 69.2 deg | met |
| PSRR at DC, 10 mA (psrr.dc_db) | at least 50 dB | 56.6 dB | ss_cold, 10 mOhm | 71.9 dB | met |
| PSRR at 100 kHz, 10 mA (psrr.f100k_db) | at least 25 dB (stretch 32 dB) | 46.5 dB | ss_cold, 10 mOhm | 48.3 dB | met |
| PSRR at 100 kHz, model (model.model_psrr_100k_db) | at least 25 dB | 46.7 dB | ss_cold, 10 mOhm | 47.9 dB | met (model) |
| Model against transistors at 100 kHz (model.psrr_error_db) | at most 3 dB | 0.38 dB | tt | 0.38 dB | met |
| Load step undershoot (loadstep.undershoot_mv) | at most 100 mV | 18.4 mV | ff_hot, 10 mOhm | 13.5 mV | met |
| Line step deviation (linestep.deviation_mv, `make curves`) | reported | | | 4.77 mV before the power-down mode | reported |
| Reference drift, box method (drift.tc_ppm) | at most 80 ppm/C | 6.2 ppm/C | tt | 6.2 ppm/C | met |
| Output noise, 10 Hz to 100 kHz (noise.vn_uvrms, stretch) | at most 150 uV | 379 uV | ss_cold, 10 mA | 353 uV | stretch, missed at every corner |
| Output noise at 10 mA, model (model.model_noise_uvrms) | at most 150 uV (stretch) | 383 uV | ss_cold | 355 uV | stretch, missed (model) |
| Settled current into a shorted output (`make short`) | 20 to 60 mA | 41.7 to 47.2 mA before the power-down mode | ff, 2.7 and 3.6 V, 85 C | | met |
| Peak current into a shorted output (`make short`) | reported | 60.2 to 77.9 mA before the power-down mode | ff, 2.7 and 3.6 V, 85 C | | reported |
| Bandgap loop through the extracted core (core_loop_extracted) | at least 50 deg | 65.4 deg | ss_cold, no load | 69.2 deg | met |
| Area of the drawn core (bandgap_core.area_um2) | reported | 9732 um2 (138.6 x 70.2 um) | | | reported |
| Supply current with en low (powerdown.ioff_ua, project row) | at most 1 uA | 0.235 uA | ff_hot | 0.10 uA | met |
| Output 5 ms after en falls, no load (powerdown.vout_off_v, project row) | at most 0.1 V | 4.2 mV | ff_hot | 1.1 mV | met |
| pgood in power-down, 100 kOhm to vio (powerdown.pgood_off_v, project row) | at most 0.3 V | 28 mV | ff_hot | 25 mV | met |
| en rising threshold, first rise after power-up, 3.2 mV/us ramp (enable.rise_v, project row) | 0.5 to 1.2 V | 0.73 to 0.90 V | ff_hot 2.7 V to ss_cold 3.6 V | 0.79 to 0.83 V | met |
| en falling threshold, as above (enable.fall_v, project row) | 0.5 to 1.2 V | 0.51 to 0.67 V | ff_hot 2.7 V to ss_cold 3.6 V | 0.57 to 0.61 V | met |
| en hysteresis, as above (enable.hysteresis_v, project row) | at least 0.15 V | 0.21 V | ss_cold, 2.7 V | 0.22 V | met on this ramp, fails on a slow one |
| Wake-up settling to 2% (wakeup.settle_us, project row) | at most 200 us | 113.0 us | ss_cold, 10 mA, from 0 V | 84.3 us | met |
| Wake-up peak output (wakeup.vout_peak_v, project row) | at most 1.26 V | 1.208 V | ff_hot, no load, from 0 V | 1.201 V | met |
| Output at the pgood release, wake-up (wakeup.pgood_fraction, project row) | at least 0.95 of final, one release | 0.9665 | ss_cold, no load, from 0 V | 0.9675 | met |
| Output 2.5 ms into a start-up that en ends at 40 us (modes.vout_end_v, project row) | at most 0.1 V | 95 mV | ff_hot | 47 mV | met |
| Settling after en is low from 40 to 60 us of a start-up (modes.settle_us, project row) | at most 200 us | 100.2 us | ss_cold, 10 mA | 79.7 us | met |
| Largest sg13_hv gate-source voltage (stress.hv_vgs_max_v, project row) | at most 3.0 V | 2.70 V | ff_hot | | met |
| The same, ss, -40 C, 3.6 V (hv_gate_stress_cold, project row) | at most 3.0 V | 2.92 V | ss, -40 C, 3.6 V | | met |

Once the regulator has run and en has gone low, the en rising threshold
lies higher than in the table and rises with vio, and it stays below 1.2 V.
The table's hysteresis is mostly the lag of the input filter and the
inverters behind it at the stated ramp, so on the first enable after
power-up a slowly ramped en has almost no hysteresis and the 0.15 V limit
fails there.

The drawn core gives zero DRC errors in the kit's KLayout deck, an LVS match
(171 devices, 7 ports) and 378 fF of extracted wiring, and the project's own
scripts find no LU.b or wide-line spacing violation in it. The core's own
configuration (`signoff/bandgap_core.toml`) lists only the drawn core and
runs the regulator's bandgap loop bench, which keeps the deck's own copies
of the undrawn blocks' schematics, so the row core_loop_extracted is judged
on the extracted core.

The shorted output (`make short`, results in `doc/shorted_output.rst`) and
the corner crossings (`make crossings`, results in
`doc/corner_crossings.rst`) run outside CI. Both documents were made on the
circuit before the power-down mode and have not been rerun on it.

The rows that are not met yet, and the parts not built yet, are listed in
`signoff/pending` with their measured figure and the reason. Every row of
the table above was met in the last full CI run; the list holds one planted
fault that no row catches, because in this circuit other devices already
hold the pass gate where the left-out pull-up would. The datasheet is
in `doc/datasheet.rst`, the review of the plan in `doc/design_review.rst` and
the failures met during the design in `doc/design_notes.rst`.

## Using the repository

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Magic, Python 3
and the sign-off command `signoff`, which judges every row of the
specification from fresh simulations. Only a last line of `SIGNOFF PASS`
from `signoff run` means signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

`make` and `make test` are all the set-up on such a machine. Both first run
`make setup`, which brings numpy, pytest, matplotlib and KLayout's Python
module into the interpreter that make uses and into the `python3` that
signoff starts for the command benches (Debian's packages for the system
interpreter when run as root, pip otherwise), and stops with a message
naming what is missing where it cannot.

| Command | What it does |
|---|---|
| `make setup` | brings in the Python packages that the benches, tests and plots import |
| `make` | draws the core, runs every bench at the typical corner with `signoff sim` and prints the merged table of rows |
| `make test` | runs the pytest tests, draws the core and measures its LU.b and wide-line spacing with the project's own scripts, prints `signoff/pending`, then runs `signoff run` on `signoff/plavr.toml` and `signoff/bandgap_core.toml` (this is what CI runs) |
| `make layout` | draws the bandgap core into `build/layout/bandgap_core.gds` |
| `make netlists` | regenerates the generated netlists (`cells/divider.spice`, `cells/bandgap_core.spice`) |
| `make short` | runs the shorted output at ff_hot and at ff, 85 C, 2.7 V and writes `doc/shorted_output.rst` |
| `make crossings` | runs each block's shortest bench at the corner crossings and writes `doc/corner_crossings.rst` |
| `make curves` | runs the line step at tt, outside CI, for the datasheet curves |
| `make plots` | redraws the datasheet curves from the runs of `make` and `make curves` (`RUNS`, `CURVES_RUN` and `MODEL_RUN` point it at other run folders) |

While you design, run one bench at one corner, for example
`signoff sim signoff/plavr.toml loop --corner tt`.

CI (`.ci/run`) installs its packages, checks that the tools and the PDK are
present, and runs `make test`. Before the power-down mode, `.ci/run` took
1310 s (about 22 minutes) of wall time on 8 cores on a clean clone. With the
power-down benches, a clean-clone CI run took 3036 s (51 minutes) on 8
cores, against the 30 minutes aimed at: 1912 s for the regulator's spec
rows, 869 s for its four planted faults and 238 s for the core's own loop
row. The last full clean-clone CI run, with the loop bench taking the three
ESR values in one run, took 5897 s (98 minutes) on 8 cores of another
machine: 3886 s for the spec rows, 1566 s for the planted faults and 411 s
for the core's loop row. The faults' benches did not change, so most of
the rise is the slower machine. Most of the spec time goes to the runs at
ff_hot and half of those at ss_cold whose operating point Newton cannot reach
from a settled transient, so that they take a 3 ms transient start at
0.1 us steps once for each analysis (design notes, "Transient starts
repeated for every analysis").

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file; `plavr.spice` is the top level (`plavr`, and `plavr_open` with both loops opened at block ports for loop probes) |
| `benches/` | one ngspice deck a bench |
| `layout/` | the Magic script of the drawn bandgap core and the step that adds the rhigh layers Magic leaves out |
| `scripts/` | the command benches (regulation, drift, model, and the runner that retakes a stalled start for the static decks), the shared ngspice runner and raw-file reader, the shorted-output, crossing and curve runs, the netlist generators, the layout rule scripts and the plots |
| `model/` | the Python model (supply rejection, error budget, noise, fits of block curves) and the trim law and search |
| `signoff/` | the two sign-off configurations, the locked limits copies and `pending` |
| `tests/` | pytest tests; `tests/cases/` holds the stand-in circuits and drawn layout cases with known answers, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes, shorted-output and crossing results |
