* Stand-in hierarchy for the sg13_hv scan
.subckt inner a b vss
xm1 a b vss vss sg13_hv_nmos w=1u l=1u ; hv, scanned
xm2 b a mid vss sg13_lv_nmos w=1u l=1u
xm3 mid b a a sg13_hv_pmos w=1u
+ l=1u
.ends inner

.subckt outer p q vss
xi1 p n vss inner
xi2 n q vss inner
.ends

xdut in out 0 outer
