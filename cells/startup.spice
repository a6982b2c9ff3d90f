* Start-up
.subckt startup vio vout va gate vpre lag tail buf preset pgate hold enl enh pr vss

* reference current from the rail
xmpr pr pr vio vio sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel for mirror accuracy
xcpr pr vio cap_cmim w=37u l=37u ; about 2 pF, keeps the released and hold edges off the mirror gates
xrr1 pr r1 vss rhigh w=0.5u l=120u ; 3 MOhm string sets about 0.6 uA
xrr2 r1 r2 vss rhigh w=0.5u l=120u
xrr3 r2 r3 vss rhigh w=0.5u l=120u
xrr4 r3 r4 vss rhigh w=0.5u l=120u
xrr5 r4 r5 vss rhigh w=0.5u l=120u
xrr6 r5 r6 vss rhigh w=0.5u l=120u
xrr7 r6 r7 vss rhigh w=0.5u l=120u
xrr8 r7 r8 vss rhigh w=0.5u l=120u
xmon r8 enl vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens the string in power-down, 0.1% of its drop

* standing follower bias
xmps pgate pr vio vio sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1, keeps pgate defined with the core off

* crude start-up reference, off after the release
xmpv vsw pr vio vio sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x the reference, stiff against the filter resistor
xmvs vsw preset vpre vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnv vpre vpre vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide diode keeps vpre below VREF at ss_cold

* npn conduction detector
xqd1 nc va vss vss npn13G2 Nx=1 ; same density as a Q1 unit
xqd2 nc va vss vss npn13G2 Nx=1
xmc k vout nc vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode keeps the npn below its VCE rating
xmpk k pr vio vio sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip current, about a third of the detector current
xmkd k k vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate line kick
xmk gate k vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x the trip current, weak enough for the amplifier

* Bias the error amplifier and the buffer directly while the core is off.
* Current pushed into icopy would leak into vout through the drain junction
* of the core's copy leg while vout is still low.
xmq pinj k vss vss sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10x the trip current
xmpid pinj pinj vio vio sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpi tail pinj vio vio sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x into the amplifier tail
xmbi buf k vss vss sg13_hv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5x from the buffer mirror

* Hold every start-up node at its off rail after the release. Without these
* the nodes carry no current once the core runs, and the running state (and
* the DC rejection through xmpi) depends on how the start-up ended.
xmlj pinj pr vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 75 nA, a twentieth of the injection
xmlv vpre nb vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 60 nA, a twentieth of the crude reference

* hold timer
xmph hold pr vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:8 charge current
xmhd hold k vss vss sg13_hv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; resets the timer whenever the kick returns
xch hold vss cap_cmim w=26u l=26u ; about 1 pF
xmh1 hold hold hc vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-diode clamp
xmh2 hc hc vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lag capacitor held near its running level until the release
xmpb nb pr vio vio sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb nb nb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmls lag preset ls vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmln ls nb vss vss sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10x sink charges 100 pF in tens of us
xmc1 c1 c1 vio vio sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=30.9u pd=20.8u ; replica of the pass device VSG
xmc2 c2 c2 c1 c1 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; replica of the follower VSG
xmcs lag released c2 c2 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens after the release, so the clamp never loads the amplifier
xmlc1 c1 pr vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 75 nA, holds the open clamp at vio
xmlc2 c2 pr vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* released, near vio once preset falls
xmpq released pr vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq released preset vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, at most about 2 uA through the clamp, still far above xmpq
xmqoff released enh vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds xmcs off in power-down, where xmpq stops and xmnq leaks released to ground; weak, so it never fights xmnq

* Gate-source clamp of xmcs. While preset holds released low, c2 and lag can
* both sit near vio, which put 3.6 V across xmcs at ff_hot. Three wide
* diodes from c2 hold released below c2 by about 1.6 V (ff_hot) to 2.6 V
* (slow, cold) at the weak pull-down's current. lag, when above c2, pulls c2
* up through xmcs itself, so the clamp follows whichever terminal is higher,
* and xmcs stays on with its gate that far below c2 at the clamp level.
xmgc3 c2 gc2 gc2 c2 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; body on source, no body effect
xmgc2 gc2 gc1 gc1 gc2 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgc1 gc1 released released gc1 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* preset release
xmpp preset pr vio vio sg13_hv_pmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 preset preset p1 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three-diode clamp below 3 V
xmp2 p1 p1 p2 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 p2 p2 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr preset hold vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1 p1 hold vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties the clamp with the release
xmr2 p2 hold vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
