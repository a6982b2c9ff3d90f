PLAVR start-up from zero
.include cells/plavr.spice

* rail reaches 2.7 V at tramp and goes on to the corner's supply
vsupply supply 0 pwl(0 0 {tramp*vdd/2.7} {vdd})
rsupply supply vio 0.5
vstop stop 0 {tramp*vdd/2.7 + 300u}
rstop stop 0 1k
vreach reach 0 {tramp}
rreach reach 0 1k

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
save v(vout) v(vio) v(pgood) v(xdut.xloops.vref) v(xdut.xloops.preset)
let tstop = @vstop[dc]
tran 50n $&tstop 0 500n

* time the rail reaches 2.7 V
let t27 = @vreach[dc]
let nlast = length(time) - 1

* Fail when the preset never opened or the output ended outside its
* window, since either would settle to the crude reference's level
let preset_high = vecmax(v(xdut.xloops.preset))
let preset_end = v(xdut.xloops.preset)[nlast]
if preset_high < 1 or preset_end > 0.5
  echo "Error: no release seen"
end
let vfinal = v(vout)[nlast]
if vfinal < 1.128 or vfinal > 1.272
  echo "Error: final output outside 1.128 to 1.272 V"
end

* last time outside 2% of the final value
let outside = abs(v(vout) - vfinal) gt (0.02 * vfinal)
let settle_us = (vecmax(time * outside) - t27) * 1e6
if settle_us < 0
  let settle_us = 0
end
meas tran vout_peak_v max v(vout)
print vfinal settle_us
wrdata startup_vout.txt v(vout)
write startup.raw v(vout) v(vio) v(pgood)

* output at the release, for the record
meas tran trelease when v(xdut.xloops.preset)=0.5 fall=last
meas tran vout_release_v find v(vout) at=trelease

* fail without the bandgap current
let vref_end = v(xdut.xloops.vref)[nlast]
if vref_end < 0.6
  echo "Error: bandgap core not running"
end
.endc
.end
