PLAVR line step, 2.7 to 3.6 to 2.7 V in 1 us at 10 mA
.include cells/plavr.spice

* The rail steps between the ends of its range whatever the corner's vdd,
* up at 100 us and down at 500 us.
vsupply supply 0 pwl(0 2.7 100u 2.7 101u 3.6 500u 3.6 501u 2.7)
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* enabled, en tied to the rail through 10 kOhm, pgood pulled up
ren en vio 10k
rpgood pgood vio 100k

* output capacitor and a 10 mA load that folds back below 0.5 V, as logic does
cout vout esr 1u
resr esr 0 0.1
bload vout 0 i = 10m * min(max(v(vout), 0), 0.5) / 0.5

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
set num_threads=1
* Start the transient from the state that a 3 ms start-up from zero at
* 2.7 V reaches, because the lag network's tail lasts past 1 ms and would
* still be moving under the steps. Keep the 1.1 us step of the static
* benches, which clears the npn13G2 self-heating limiter's NaN.
optran 0 0 0 1.1u 3m 0

save v(vout) v(vio) v(xdut.xloops.vref)
tran 50n 900u 0 100n
wrdata linestep_vout.txt v(vout) v(vio)

* excursion of each step from the level just before it
meas tran vout_before avg v(vout) from=50u to=100u
meas tran vout_high max v(vout) from=100u to=500u
meas tran vout_top avg v(vout) from=450u to=500u
meas tran vout_low min v(vout) from=500u to=900u
let rise_mv = (vout_high - vout_before) * 1000
let fall_mv = (vout_top - vout_low) * 1000
let deviation_mv = rise_mv
if fall_mv > rise_mv
  let deviation_mv = fall_mv
end
print rise_mv fall_mv deviation_mv

* fail without the bandgap current
meas tran vref_v find v(xdut.xloops.vref) at=900u
if vref_v < 0.6
  echo "Error: bandgap core not running"
end
.endc
.end
