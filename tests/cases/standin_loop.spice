* Stand-in top level with a known two-pole regulation loop
* T(s) = 1000 / ((1 + s/(2 pi 100)) (1 + s/(2 pi f2))) F(s), f2 = 100 kHz for the
* regulation loop and 300 kHz for the bandgap loop. F is 1 with esr_stage 0.
* With esr_stage 1 it is the output capacitor's divider against a 1 Ohm
* source, (1 + s C esr) / (1 + s C (1 + esr)), and with esr_stage -1 the
* integrated capacitor current, 1 / (1 + s C (1 + esr)), C = 1 uF.
.subckt plavr_open vio vout vss trim0 trim1 trim2 trim3 en pgood ea ea_buf gate gate_core
ren en vss 1g
rpgood pgood vss 1g
rtrim0 trim0 vss 1g
rtrim1 trim1 vss 1g
rtrim2 trim2 vss 1g
rtrim3 trim3 vss 1g
* forward path from the buffer input back to the amplifier output
egain n1 vss ea_buf vss {loop_sign * -1000}
rpole1 n1 n2 1k
cpole1 n2 vss 1.5915u
* drive the output capacitor through 1 Ohm
edrive drive vss n2 vss 1
vsense drive sensed 0
rsource sensed vout 1
* integrate its current on 1 uF
fsense vss integrated vsense 1
cintegrated integrated vss 1u
rintegrated integrated vss 1e12
* pick the stage
estage0 staged s1 n2 vss {esr_stage == 0 ? 1 : 0}
estage1 s1 s2 vout vss {esr_stage == 1 ? 1 : 0}
estage2 s2 vss integrated vss {esr_stage == -1 ? 1 : 0}
ebuffer n3 vss staged vss 1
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
