PLAVR load step, 0.1 to 10 mA in 100 ns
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

* output capacitor, 0.1 mA that folds back below 0.5 V, and the step
cout vout esr 1u
resr esr 0 {esr}
bbase vout 0 i = 0.1m * min(max(v(vout), 0), 0.5) / 0.5
istep vout 0 pwl(0 0 900u 0 900.1u 9.9m)

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
save v(vout) v(xdut.xloops.vref)

* start from zero, settle, then step the load
tran 50n 960u 0 100n
wrdata loadstep_vout.txt v(vout)

* undershoot below the level just before the step
meas tran vout_before avg v(vout) from=850u to=900u
meas tran vout_min min v(vout) from=900u to=960u
let undershoot_mv = (vout_before - vout_min) * 1000
print undershoot_mv

* fail without the bandgap current
meas tran vref_v find v(xdut.xloops.vref) at=960u
if vref_v < 0.6
  echo "Error: bandgap core not running"
end
.endc
.end
