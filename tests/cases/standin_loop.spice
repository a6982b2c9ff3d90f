* Stand-in top level with a known two-pole regulation loop
* T(s) = 1000 / ((1 + s/(2 pi 100)) (1 + s/(2 pi f2))), f2 = 100 kHz for the
* regulation loop and 300 kHz for the bandgap loop.
.subckt plavr_open vio vout vss trim0 trim1 trim2 trim3 en pgood ea ea_buf gate gate_core
ren en vss 1g
rpgood pgood vss 1g
rtrim0 trim0 vss 1g
rtrim1 trim1 vss 1g
rtrim2 trim2 vss 1g
rtrim3 trim3 vss 1g
rvout vout vss 1k
* forward path from the buffer input back to the amplifier output
egain n1 vss ea_buf vss {loop_sign * -1000}
rpole1 n1 n2 1k
cpole1 n2 vss 1.5915u
ebuffer n3 vss n2 vss 1
rpole2 n3 ea 1k
cpole2 ea vss 1.5915n
* bandgap loop, gate_core to gate, second pole at 300 kHz
egain_bg m1 vss gate_core vss {loop_sign * -1000}
rpole1_bg m1 m2 1k
cpole1_bg m2 vss 1.5915u
ebuffer_bg m3 vss m2 vss 1
rpole2_bg m3 gate 1k
cpole2_bg gate vss 530.5p
vref vref vss {vref_level}
vreff vref_f vss 0.8
vfb fb vss 0.8
rpreset preset vss 1k
.ends
