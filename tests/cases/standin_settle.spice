* Stand-in top level with a known first-order start-up
* vout starts when the rail reaches 2.7 V and settles with tau = 20 us,
* so from zero the 2% band is reached ln(50) tau = 78.24 us later, and
* from 1.32 V ln(5) tau = 32.19 us later.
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
* start from v_start when the rail passes 2.7 V at t_start
bdrive drive vss v = time > {t_start} ? {v_final} + ({v_start} - {v_final}) * exp(-(time - {t_start}) / 20u) : 0
rdrive drive vout 0.01
vref vref vss {vref_level}
* preset closed until t_release
bpreset preset vss v = time > {t_release} ? 0 : 2.2
.ends
