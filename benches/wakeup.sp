PLAVR wake-up on en with the rail already up
.include cells/plavr.spice

* rail with source impedance and a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* en through 10 kOhm with 100 ns edges. With pulse = 0 en stays low while
* the rail comes up and rises at 100 us onto a discharged output, otherwise
* en rises with the rail and is low for pulse from 500 us. en and the pgood
* pull-up start at 0 V with the rail, so the first operating point is all
* zero.
.param en_start = {pulse > 0 ? vdd : 0}
.param en_fall = {pulse > 0 ? 500u : 50u}
.param en_rise = {pulse > 0 ? 500u + pulse : 100u}
ven endrive 0 pwl(0 0 10u {en_start} {en_fall} {en_start} {en_fall + 100n} 0 {en_rise} 0 {en_rise + 100n} {vdd})
ren endrive en 10k
vpull pull 0 pwl(0 0 10u {vdd})
rpgood pgood pull 100k

* output capacitor and a load that folds back below 0.5 V, as logic does
cout vout esr 1u
resr esr 0 0.1
vmeter vout load 0
bload load 0 i = {iload} * min(max(v(load), 0), 0.5) / 0.5

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
set num_threads=1
save v(vout) v(vio) v(en) v(pgood) v(xdut.xloops.vref)
let tstop = @ven[pwl][10] + 400u
tran 50n $&tstop 0 500n
write wakeup.raw v(vout) v(vio) v(en) v(pgood) v(xdut.xloops.vref)

* fail without the bandgap current
let nlast = length(time) - 1
let vref_end = v(xdut.xloops.vref)[nlast]
if vref_end < 0.6
  echo "Error: bandgap core not running"
end
.endc
.end
