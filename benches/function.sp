PLAVR function, started from zero
.include cells/plavr.spice

* rail with source impedance and a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* enabled, en tied to the rail through 10 kOhm, pgood pulled up
ren en vio 10k
rpgood pgood vio 100k

* output capacitor and a load that folds back below 0.5 V, as logic does
cout vout esr 1u
resr esr 0 0.1
vmeter vout load 0
bload load 0 i = {iload} * min(max(v(load), 0), 0.5) / 0.5

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
save v(vout) i(vsupply) i(vmeter) v(xdut.xloops.vref)

* Run for 3 ms, because the lag network (3.5 MOhm, 100 pF) leaves a tail of
* about 1 mV that lasts past 1 ms after the start-up.
tran 50n 3m 0 500n

* average over the last 50 us
meas tran vout_v avg v(vout) from=2.95m to=3m
meas tran isupply avg i(vsupply) from=2.95m to=3m
meas tran iout avg i(vmeter) from=2.95m to=3m
meas tran vref_v avg v(xdut.xloops.vref) from=2.95m to=3m
meas tran vout_peak_v max v(vout) from=0 to=3m
let iq_ua = (-isupply - iout) * 1e6
print iq_ua

* fail without the bandgap current
if vref_v < 0.6
  echo "Error: bandgap core not running"
end
.endc
.end
