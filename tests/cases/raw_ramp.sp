Ramp with a known slope for the rawfile reader
vramp ramp 0 pwl(0 0 1m 1)
rtop ramp half 1k
rbottom half 0 1k
.control
tran 10u 1m
write ramp.raw
.endc
.end
