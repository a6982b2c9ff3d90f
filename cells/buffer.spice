* Gate buffer
.subckt buffer vio ea pgate buf enh vss

* pull-up mirror
XMdiode buf buf vio vio sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1 uA a finger
XMpullup pgate buf vio vio sg13_hv_pmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; six fingers, 6 uA

* power-down pull-up
XMoff pgate enh vio vio sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pass device off, 40 fF bus

* follower
XMfollow vss ea pgate pgate sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; own well, low VSG and gain near 1
.ends
