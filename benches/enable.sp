PLAVR en thresholds on a slow ramp
.include cells/plavr.spice

* rail with source impedance and a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* en through 10 kOhm, up from 0 to 1.6 V and back at 5 mV/us
ven endrive 0 pwl(0 0 50u 0 370u 1.6 500u 1.6 820u 0)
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
save v(en) v(xdut.xloops.enl) v(xdut.xloops.vhi)
tran 50n 850u 0 500n
write enable.raw v(en) v(xdut.xloops.enl) v(xdut.xloops.vhi)
.endc
.end
