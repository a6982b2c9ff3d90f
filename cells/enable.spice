* Enable
.subckt enable vio en pr vout vhi enl disl enh vss

* clamped rail from the resistor
xra1 vio ra1 vss rhigh w=0.5u l=460u ; 10 MOhm in all, about 0.1 uA in power-down
xra2 ra1 ra2 vss rhigh w=0.5u l=460u ; segments of 1.25 MOhm
xra3 ra2 ra3 vss rhigh w=0.5u l=460u
xra4 ra3 ra4 vss rhigh w=0.5u l=460u
xra5 ra4 ra5 vss rhigh w=0.5u l=460u
xra6 ra5 ra6 vss rhigh w=0.5u l=460u
xra7 ra6 ra7 vss rhigh w=0.5u l=460u
xra8 ra7 vhi vss rhigh w=0.5u l=460u
xcv vhi vio cap_cmim w=30u l=30u ; about 1.4 pF, supplies the disl edge charge and follows the rail ramp
xmcp vhi pb pb vhi sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror reference for the input load
xmc2 pb pb c1 vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, lifts the clamp towards 2.5 V
xmc1 c1 c1 vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror reference for the floor sink

* enabled-only supply for the logic loads
xmh3 vhi vhi h2 vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes the supply that the loads leave, below 2.7 V
xmh2 h2 h2 h1 vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three wide diodes keep vhi below 3.0 V at 2 uA, also slow and cold
xmh1 h1 h1 hs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhs hs enl vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; connects the clamp only while enabled
xmb1 vhi pr vio vio sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 with the reference
xmb2 vhi pr vio vio sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two units cover a 1 uA logic load at tt and ff_hot

* input limiter
xmser en vhi ein vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate on vhi, passes at most vhi - VTH

* Slow the input edge to about 4 us. A fast fall couples through the long
* input device's gate-drain capacitance and pulls node a below ground, which
* overstresses the load devices above it.
xrg1 ein rg1 vss rhigh w=0.5u l=370u ; 4 MOhm in four segments
xrg2 rg1 rg2 vss rhigh w=0.5u l=370u
xrg3 rg2 rg3 vss rhigh w=0.5u l=370u
xrg4 rg3 eg vss rhigh w=0.5u l=370u
xcg eg vss cap_cmim w=18u l=18u ; about 0.5 pF

* threshold stage
xmi a eg vss vss sg13_hv_nmos w=1u l=100u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, so the rising threshold sits near 0.95 V
xmix a eg x vss sg13_hv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; added while enabled, sets the falling threshold near 0.6 V
xmxs x enl vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xmip ip pb vhi vhi sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 copy of the clamp current
xmis a enl ip vhi sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens the copy while enabled
xmie ie pr vio vio sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.15 uA load while enabled
xmic ie vhi a vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps a below vhi
xca a vhi cap_cmim w=3u l=3u ; holds a high while the rail ramps

* logic
* The inverters are long, so that enl and disl move in tens of ns. With
* ns edges the transients of the whole regulator stalled in the npn13G2
* self-heating limiter at the en edges.
xmp1 enl a vhi vhi sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, so a trips it below the cascode limit
xmn1 enl a vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong side sets a low trip point
xmp2 disl enl vhi vhi sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long pair slows the edges to tens of ns
xmn2 disl enl vss vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output discharge
xmd vout disl vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 500 Ohm, 1 uF below 0.1 V in about 1.5 ms, small gate charge on vhi

* floor rail three diodes below VIO
xmf3 vio f2 f2 vio sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three diodes, so the cascode xmkh stays below 3.0 V slow and cold at 3.6 V
xmf2 f2 f1 f1 f2 sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; body on source, no body effect
xmf1 f1 floor floor f1 sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfs floor c1 vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a tenth of the clamp current
xcf floor vss cap_cmim w=8u l=8u ; keeps the cascode gates quiet

* VIO-side switch drive
xmpu enh pr vio vio sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 with the reference, only while enabled
xmkh enh floor kh enh sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stops enh about a threshold above the floor
xmnh kh disl vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls enh down while disabled

* wire loads
xwa a vss cparasitic c=3f
xwein ein vss cparasitic c=3f
xwpb pb vss cparasitic c=2f
xwc1 c1 vss cparasitic c=3f
xwkh kh vss cparasitic c=2f
xweg eg vss cparasitic c=3f
xwfloor floor vss cparasitic c=3f
.ends
