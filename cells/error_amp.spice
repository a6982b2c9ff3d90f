* Error amplifier
.subckt error_amp vio inp inn tail ea lag enh vss

* input pair
XMinp left inp tail tail sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; weak inversion for gm, 80 um2 for offset
XMinn right inn tail tail sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XMinp

* folding loads
XMleft left left vss vss sg13_hv_nmos w=4u l=8u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; long channel keeps the fold current off the rail
XMfold mirror left vss vss sg13_hv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 1:2 keeps the lag capacitor small
XMright right right vss vss sg13_hv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; long channel for output resistance
XMsink ea right vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1:2

* output mirror
XMmirror mirror mirror vio vio sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; short channel is enough, the PMOS early voltage is high
XMsource ea mirror vio vio sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1:1

* power-down pull-up
XMoff ea enh vio vio sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outruns the 2 uA sink while the core still runs

* lag-lead network
XRzero1 ea zero1 vss rhigh w=0.5u l=74u b=1 ; eight 440 kOhm segments, 3.5 MOhm sets the gain above the zero
XRzero2 zero1 zero2 vss rhigh w=0.5u l=74u b=1
XRzero3 zero2 zero3 vss rhigh w=0.5u l=74u b=1
XRzero4 zero3 zero4 vss rhigh w=0.5u l=74u b=1
XRzero5 zero4 zero5 vss rhigh w=0.5u l=74u b=1
XRzero6 zero5 zero6 vss rhigh w=0.5u l=74u b=1
XRzero7 zero6 zero7 vss rhigh w=0.5u l=74u b=1
XRzero8 zero7 lag vss rhigh w=0.5u l=74u b=1
XClag lag vio cap_cmim w=258u l=258u ; 100 pF puts the zero near 450 Hz

* wire loads
Xwire_left left vss cparasitic c=5f
Xwire_right right vss cparasitic c=5f
Xwire_mirror mirror vss cparasitic c=5f
Xwire_zero1 zero1 vss cparasitic c=1f
Xwire_zero2 zero2 vss cparasitic c=1f
Xwire_zero3 zero3 vss cparasitic c=1f
Xwire_zero4 zero4 vss cparasitic c=1f
Xwire_zero5 zero5 vss cparasitic c=1f
Xwire_zero6 zero6 vss cparasitic c=1f
Xwire_zero7 zero7 vss cparasitic c=1f
Xwire_lag lag vss cparasitic c=20f
.ends
