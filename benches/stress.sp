PLAVR device stress through regulation, power-down and wake-up
.include cells/plavr.spice

* rail with source impedance and a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* en driven to the rail through 10 kOhm, low from 400 us to 5.4 ms, long
* enough for nodes that lose their bias to drift, 100 ns edges, and pgood
* pulled up to the rail
ven endrive 0 pwl(0 0 10u {vdd} 400u {vdd} 400.1u 0 5.4m 0 5.4001m {vdd})
ren endrive en 10k
rpgood pgood vio 100k

* output capacitor and a load that folds back below 0.5 V, as logic does
cout vout esr 1u
resr esr 0 0.1
vmeter vout load 0
bload load 0 i = {iload} * min(max(v(load), 0), 0.5) / 0.5

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
set num_threads=1
* record from the start, so that the scan covers the rail ramp and the
* start-up, regulation, power-down and wake-up
tran 50n 5.8m 0 2u

* every node for the stress scan
write stress.raw
.endc
.end
