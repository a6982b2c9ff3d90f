One-pole RC at 1 kHz for the rawfile reader
vin in 0 dc 0 ac 1
rseries in out 159.155
cshunt out 0 1u
.control
ac dec 10 10 100k
write rc.raw
.endc
.end
