* Stand-in top level for the static benches
* Supply rejection: vout = 0.001 vio + a high-pass path reaching 0.01 vio near 100 kHz.
* Load step: a 1.2 V source behind 2 Ohm, so 9.9 mA gives 19.8 mV.
* Drift: vref = 1 uA into 800 kOhm with tc1 = 100 ppm/C.
* Noise: 1 kOhm from a 1.2 V source into the bench's 1 uF.
.subckt plavr vio vout vss trim0 trim1 trim2 trim3 en pgood
ren en vss 1g
rpgood pgood vss 1g
xloops vio vout vss plavr_open
rtrim0 trim0 vss 1g
rtrim1 trim1 vss 1g
rtrim2 trim2 vss 1g
rtrim3 trim3 vss 1g
.ends
.subckt plavr_open vio vout vss
iquiescent vio vss 40u
chigh vio high 15.915p
rhigh high vss 1k
bsum drive vss v = 1.2 + 0.001 * (v(vio) - 3.3) + {hp_gain} * v(high)
vmeter drive drive_out 0
fsupply vio vss vmeter 1
rout drive_out vout {rout}
iref vss vref 1u
rref vref vss {800k * vref_level / 0.8} tc1=100u
rpreset preset vss 1k
.ends
