PLAVR bandgap loop gain, Tian probe between bandgap amplifier and core
.include cells/plavr.spice

* Undrawn blocks as schematics, for the drawn core's own configuration,
* which lists only the core. The regulator's configuration supplies them.
.include cells/bandgap_amp.spice
.include cells/ref_filter.spice
.include cells/startup.spice
.include cells/bias.spice
.include cells/enable.spice
.include cells/power_good.spice
.include cells/error_amp.spice
.include cells/buffer.spice
.include cells/current_limit.spice
.include cells/pass_device.spice
.include cells/divider.spice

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

* output capacitor and load
cout vout esr 1u
resr esr 0 0.1
* resistive load drawing iload at 1.2 V
rload vout 0 {1.2 / max(iload, 1n)}

* probe: series voltage and shunt current injection at the core mirror gate,
* inside a wrapper whose nets keep the names of the closed top level
.subckt plavr_bgloop vio vout vss trim0 trim1 trim2 trim3 en pgood
xloops vio vout vss trim0 trim1 trim2 trim3 en pgood ea ea gate core_gate plavr_open
vprobe core_gate gate dc 0 ac 0
iprobe vss core_gate dc 0 ac 0
.ends
xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr_bgloop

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

save v(vout) v(xdut.core_gate) i(v.xdut.vprobe) v(xdut.xloops.vref)
* voltage injection, then current injection
alter @v.xdut.vprobe[acmag] = 1
ac dec 20 0.1 100meg
* stop when the start missed the running state
let vref_v = op1.v(xdut.xloops.vref)
print vref_v
if vref_v < 0.6
  echo "Error: bandgap core not running"
  quit 1
end
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 0.1 100meg

* loop gain by Tian's formula
let v1 = ac1.v(xdut.core_gate)
let i1 = ac1.i(v.xdut.vprobe)
let v2 = ac2.v(xdut.core_gate)
let i2 = ac2.i(v.xdut.vprobe)
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* a loop whose low-frequency phase is near +180 deg has positive feedback
if loop_deg[0] > 90
  let loop_deg = loop_deg - 360
end
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg

* a phase above 0 deg at the crossover (a right-half-plane pole, or a wrap
* that the shift above missed) leaves no margin to read
if phase_deg > 0
  echo "Error: loop phase at the crossover is above 0 deg, so the margin is undecided"
  quit 1
end
print pm_deg
.endc
.end
