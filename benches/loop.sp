PLAVR regulation loop gain, Tian probe between error amplifier and buffer
.include cells/plavr.spice

vsupply supply 0 {vdd}
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* enabled, en tied to the rail through 10 kOhm, pgood pulled up
ren en vio 10k
rpgood pgood vio 100k

* output capacitor and load, the ESR set by the sweep below
cout vout esr 1u
resr esr 0 0.01
* resistive load drawing iload at 1.2 V
rload vout 0 {1.2 / max(iload, 1n)}

* probe: series voltage and shunt current injection at the buffer input,
* inside a wrapper whose nets keep the names of the closed top level
.subckt plavr_loop vio vout vss trim0 trim1 trim2 trim3 en pgood
xloops vio vout vss trim0 trim1 trim2 trim3 en pgood ea buffer_in gate gate plavr_open
vprobe buffer_in ea dc 0 ac 0
iprobe vss buffer_in dc 0 ac 0
.ends
xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr_loop

.control
set num_threads=1
* Take every operating point from a 3 ms start-up transient from zero with
* the supplies at their DC values, because Newton from zero finds the core's
* zero-current state. Each later analysis repeats the same transient, so no
* op of its own comes first: keepopinfo writes the first ac's operating
* point to the plot op1, which the check reads. Keep the 1.1 us step: at
* 1 us one loop run and the tt drift run, and at 5 and 10 us or with a
* supply ramp other runs, stalled the npn13G2 self-heating limiter with NaN.
option keepopinfo
optran 0 0 0 1.1u 3m 0

save v(vout) v(xdut.buffer_in) i(v.xdut.vprobe) v(xdut.xloops.vref)

* Sweep the ESR from the one start. It carries no DC current, so every
* analysis shares the operating point.
let margins = vector(3)
let index = 0
foreach esr 10m 100m 500m
  alter resr = $esr

  * voltage injection, then current injection
  alter @v.xdut.vprobe[acmag] = 1
  alter @i.xdut.iprobe[acmag] = 0
  ac dec 20 0.1 100meg
  set voltage_plot = $curplot
  let v1 = v(xdut.buffer_in)
  let i1 = i(v.xdut.vprobe)
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 20 0.1 100meg

  * stop when the start missed the running state
  if index = 0
    let vref_v = op1.v(xdut.xloops.vref)
    print vref_v
    if vref_v < 0.6
      echo "Error: bandgap core not running"
      quit 1
    end
  end

  * loop gain by Tian's formula
  let v1 = {$voltage_plot}.v1
  let i1 = {$voltage_plot}.i1
  let v2 = v(xdut.buffer_in)
  let i2 = i(v.xdut.vprobe)
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  * a loop whose low-frequency phase is near +180 deg has positive feedback
  if loop_deg[0] > 90
    let loop_deg = loop_deg - 360
  end
  meas ac ugf_hz_esr_$esr when loop_db=0 fall=1
  meas ac phase_deg_esr_$esr find loop_deg at=ugf_hz_esr_$esr

  * a phase above 0 deg at the crossover (a right-half-plane pole, or a wrap
  * that the shift above missed) leaves no margin to read
  if phase_deg_esr_$esr > 0
    echo "Error: loop phase at the crossover is above 0 deg, so the margin is undecided"
    quit 1
  end
  let pm_deg_esr_$esr = 180 + phase_deg_esr_$esr
  print pm_deg_esr_$esr
  let margins[index] = pm_deg_esr_$esr

  * the datasheet's curve at 0.1 Ohm
  if index = 1
    wrdata loop_gain.txt loop_db loop_deg
  end
  let index = index + 1
end

* the worst ESR
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
