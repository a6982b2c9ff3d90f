* Stand-in top level for the line step
* vout = 1.2 V + 1 mV/V of the rail above 2.7 V, plus a high-pass of the rail
* (15.915 pF, 1 kOhm, 15.9 ns) that gives 14.32 mV during a 0.9 V/us edge,
* scaled by up_gain on the rising edge and down_gain on the falling one.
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
bsum drive vss v = 1.2 + 0.001 * (v(vio) - 2.7) + {up_gain} * max(v(high), 0) + {down_gain} * min(v(high), 0)
rout drive vout 1m
vref vref vss {vref_level}
rpreset preset vss 1k
.ends
