* Current limit
.subckt current_limit vio pgate ea vss

* sense copy
XMsense sense pgate vio vio sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one finger of the pass device, 1/1000
XRsense sense vss vss rhigh w=1u l=14.5u ; trips near 35 mA

* sense filter
XRfilter sense filter vss rhigh w=0.5u l=102u b=9 ; 3 MOhm
XCfilter filter vss cap_cmim w=84u l=84u ; pole near 5 kHz keeps the limit loop from ringing

* transconductor
XMtrip pull filter degen vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns on near 0.6 V across XRsense
XRdegen degen vss vss rhigh w=0.5u l=34u ; 100 kOhm softens the limit loop gain

* fast bound
XMfast pull sense fast vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, trips about 0.3 V above XMtrip
XRfast fast vss vss rhigh w=0.5u l=68u ; 200 kOhm

* lift mirror
XMdiode pull pull vio vio sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, off in normal operation
XMlift ea pull vio vio sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1:2, outruns the amplifier and start-up pull

* wire loads
Xwire_sense sense vss cparasitic c=5f
Xwire_filter filter vss cparasitic c=5f
Xwire_degen degen vss cparasitic c=2f
Xwire_fast fast vss cparasitic c=2f
Xwire_pull pull vss cparasitic c=3f
.ends
