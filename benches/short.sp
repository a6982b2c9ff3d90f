PLAVR shorted output, started from zero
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

* 10 mOhm short from 500 to 700 us. It closes and opens over 1 us, because
* with 100 ns edges the solver stopped at the corner of the edge (timestep
* too small on a core npn13G2) at ff, 2.7 V, 85 C and no load.
vshort short 0 pwl(0 0 500u 0 501u 1 700u 1 701u 0)
bshort vout 0 i = v(vout) * v(short) / 0.01

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
tran 50n 1.3m 400u 200n

* every node and supply current for the stress scan
write short.raw
.endc
.end
