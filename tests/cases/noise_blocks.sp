Resistor noise split over two blocks
.subckt upper in out
r1 in out 1k
.ends
.subckt lower out
r2 out 0 3k
.ends

vin in 0 dc 0 ac 1
xcore in out upper
xamp out lower

.control
noise v(out) vin dec 10 10 100k 1
setplot noise1
write noise_blocks.raw
.endc
.end
