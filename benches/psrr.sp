PLAVR supply rejection at 10 mA
.include cells/plavr.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* enabled, en tied to the rail through 10 kOhm, pgood pulled up
ren en vio 10k
rpgood pgood vio 100k

* output capacitor with its ESR, 10 mA resistive load
cout vout esr 1u
resr esr 0 {esr}
rload vout 0 120

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr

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

save v(vout) v(vio) v(xdut.xloops.vref)
ac dec 20 1 1meg
* stop when the start missed the running state
let vref_v = op1.v(xdut.xloops.vref)
print vref_v
if vref_v < 0.6
  echo "Error: bandgap core not running"
  quit 1
end
let rejection_db = -db(v(vout) / v(vio))
wrdata psrr_db.txt rejection_db
meas ac dc_db find rejection_db at=1
meas ac f100k_db find rejection_db at=100k
.endc
.end
