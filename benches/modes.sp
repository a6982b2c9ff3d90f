PLAVR en edges during a start-up
.include cells/plavr.spice

* rail with source impedance and a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* en through 10 kOhm, 100 ns edges:
* case 1, high with the rail, low at 40 us for good
* case 2, high with the rail, low from 40 to 60 us
* case 3, low throughout
.param en_start = {case < 3 ? 1 : 0}
.param en_back = {case == 2 ? 1 : 0}
ven endrive 0 pwl(0 0 10u {vdd * en_start} 40u {vdd * en_start} 40.1u 0 60u 0 60.1u {vdd * en_back})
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
tran 50n 2.5m 0 1u
write modes.raw v(vout) v(vio) v(en) v(pgood)
.endc
.end
