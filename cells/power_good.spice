* Power-good comparator
.subckt power_good vhi fb vref icopy hold preset disl pgood vss

* current from the core copy
xmfeed1 pbias icopy feed1 vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; four in series, 100 nA with 128 um2 for matching
xmfeed2 feed1 icopy feed2 vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfeed3 feed2 icopy feed3 vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfeed4 feed3 icopy feedoff vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfeedoff feedoff enable vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; no draw on vhi while en is low, even with the core still running

* rail mirror
xmdiode1 diode1 pbias vhi vhi sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four in series, matched to the tail
xmdiode2 diode2 pbias diode1 vhi sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdiode3 diode3 pbias diode2 vhi sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdiode4 pbias pbias diode3 vhi sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail1 tail1 pbias vhi vhi sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1:2, 200 nA
xmtail2 tail2 pbias tail1 vhi sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail3 tail3 pbias tail2 vhi sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail4 tail pbias tail3 vhi sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmload decision pbias vhi vhi sg13_hv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 50 nA
xmpull blocked pbias vhi vhi sg13_hv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 50 nA
xmalive dead pbias vhi vhi sg13_hv_pmos w=1u l=64u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 6 nA

* input pair
xmfb drain fb source source sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; own well, no body effect on the offset
xmref mirror vref tail tail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to xmfb

* offset resistor
* The pair balances with fb below vref by half the tail current times this
* string, and that current is VREF over an rhigh resistor, so the thresholds
* are fixed fractions of VREF. xmshort removes the lower eight segments
* until pgood is released.
xroffset1 tail offset1 vss rhigh w=0.5u l=13.5u ; 40 kOhm units, six for the release
xroffset2 offset1 offset2 vss rhigh w=0.5u l=13.5u
xroffset3 offset2 offset3 vss rhigh w=0.5u l=13.5u
xroffset4 offset3 offset4 vss rhigh w=0.5u l=13.5u
xroffset5 offset4 offset5 vss rhigh w=0.5u l=13.5u
xroffset6 offset5 split vss rhigh w=0.5u l=13.5u
xrextra1 split extra1 vss rhigh w=0.5u l=13.5u ; eight more for the fall
xrextra2 extra1 extra2 vss rhigh w=0.5u l=13.5u
xrextra3 extra2 extra3 vss rhigh w=0.5u l=13.5u
xrextra4 extra3 extra4 vss rhigh w=0.5u l=13.5u
xrextra5 extra4 extra5 vss rhigh w=0.5u l=13.5u
xrextra6 extra5 extra6 vss rhigh w=0.5u l=13.5u
xrextra7 extra6 extra7 vss rhigh w=0.5u l=13.5u
xrextra8 extra7 source vss rhigh w=0.5u l=13.5u
xmshort source delayed split split sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tens of kOhm against the 320 kOhm it shorts

* slow switch drive
* The switch is driven by two 25 nA sources into 50 fF, so its gate moves
* in about 5 us. A fast edge kicks the high-impedance source nodes, and
* through the pair's gates fb and vref, by tens of mV.
xmslowup slowup blocked vhi vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslowsource delayed pbias slowup vhi sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 25 nA
xmslowdown delayed blocked slowdown vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslowsink slowdown icopy vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 nA
xcslow delayed vss cap_cmim w=6u l=6u ; about 50 fF

* load mirror
* The pair's transconductance is low with the offset string in place, so
* load mismatch counts several times over at the input. About 90 mV across
* each source string cuts it by four.
xmmirror mirror mirror mirrorsource vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcopy drain mirror copysource vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrmirror1 mirrorsource mirror1 vss rhigh w=0.5u l=100u ; 1 MOhm in three segments
xrmirror2 mirror1 mirror2 vss rhigh w=0.5u l=100u
xrmirror3 mirror2 vss vss rhigh w=0.5u l=100u
xrcopy1 copysource copy1 vss rhigh w=0.5u l=100u ; matched to xrmirror
xrcopy2 copy1 copy2 vss rhigh w=0.5u l=100u
xrcopy3 copy2 vss vss rhigh w=0.5u l=100u

* second stage
xmgain decision drain vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small gate keeps the first stage fast

* core current check
* With the core current present xmsense holds dead low. When it stops,
* icopy falls at once but pbias, with ten times the charge per amp of
* mirrored current, decays slowly, so xmalive lifts dead and xmdead pulls
* decision low.
xmsense dead icopy vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 nA against 6 nA
xmdead decision dead vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff decision disl vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; defined levels in power-down
xwdead dead vss cparasitic c=3f

* logic levels
xmdecisionp bad decision vhi vhi sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel limits the crossing current
xmdecisionn bad decision vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgoodp good bad vhi vhi sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgoodn good bad vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenablep enable disl vhi vhi sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenablen enable disl vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpresetp starting preset vhi vhi sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, because preset tops out 1 V below vhi at ff_hot
xmpresetn starting preset vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* offset switch settled
xmsettledp settled delayed vhi vhi sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low threshold, so settled rises only once the switch is on
xmsettledn settled delayed vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* release latch
* A comparator edge is taken only once the offset switch has settled in
* the matching state, so a kick during the 5 us switch ramp cannot flip the
* output back. enable and hold act at once. hold tops out near 1 V, which
* would leave a PMOS on it conducting, so xmhold works against the
* mirrored pull-up xmpull instead.
xmenable blocked enable latch1 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhold latch1 hold latch2 vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips above the start-up's own hold threshold
xmgoodset latch2 good latch3 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsettledset latch3 settled vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeep latch2 released latch4 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgoodkeep latch4 good vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsettledkeep latch4 settled vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenableup blocked enable vhi vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstartup blocked starting vhi vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets the latch until the start-up releases, whatever state it powered up in
xmgoodup latch5 good vhi vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsettledup latch5 settled vhi vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepup blocked released latch5 vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgoodclear latch6 good latch5 vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsettledclear blocked settled latch6 vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcblocked blocked vss cap_cmim w=8u l=8u ; about 100 fF, keeps coupled edges off the rails

* output driver
xmreleasedp released blocked vhi vhi sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmreleasedn released blocked vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgatep gate released vhi vhi sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgaten gate released vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpgood pgood gate vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 300 uA at 0.3 V with 1.9 V drive

* wire loads
xwfeedoff feedoff vss cparasitic c=2f
xwstarting starting vss cparasitic c=2f
xwpbias pbias vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwsource source vss cparasitic c=3f
xwsplit split vss cparasitic c=3f
xwmirror mirror vss cparasitic c=3f
xwdrain drain vss cparasitic c=3f
xwmirrorsource mirrorsource vss cparasitic c=2f
xwcopysource copysource vss cparasitic c=2f
xwdecision decision vss cparasitic c=3f
xwblocked blocked vss cparasitic c=3f
xwsettled settled vss cparasitic c=3f
xwreleased released vss cparasitic c=5f
xwgate gate vss cparasitic c=3f
xwdelayed delayed vss cparasitic c=3f
xwslowup slowup vss cparasitic c=2f
xwslowdown slowdown vss cparasitic c=2f
.ends
