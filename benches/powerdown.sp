PLAVR power-down on en at no load
.include cells/plavr.spice

* rail with source impedance and a 10 us edge
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* en high through 10 kOhm until 400 us, then low with a 100 ns edge. pgood
* is pulled up from its own source, so that i(vsupply) is the regulator's.
* Both rise with the rail, so the first operating point is all zero.
ven endrive 0 pwl(0 0 10u {vdd} 400u {vdd} 400.1u 0)
ren endrive en 10k
vpull pull 0 pwl(0 0 10u {vdd})
rpgood pgood pull 100k

* output capacitor, no load
cout vout esr 1u
resr esr 0 0.1

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr


.control
set num_threads=1
save v(vout) v(vio) v(en) v(pgood) i(vsupply) v(xdut.xloops.vref)

* start, regulate, then 5.6 ms off
tran 50n 6m 0 2u
write powerdown.raw v(vout) v(vio) v(en) v(pgood) i(vsupply)

* fail unless the bandgap ran before en fell
meas tran vref_on find v(xdut.xloops.vref) at=390u
if vref_on < 0.6
  echo "Error: bandgap core not running before power-down"
end
.endc
.end
