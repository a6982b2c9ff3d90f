PLAVR output noise, 10 Hz to 100 kHz
.include cells/plavr.spice

* KLU, the configurations' solver, breaks .noise
.options sparse

vsupply supply 0 dc {vdd} ac 1
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* enabled, en tied to the rail through 10 kOhm, pgood pulled up
ren en vio 10k
rpgood pgood vio 100k

* output capacitor and load
cout vout esr 1u
resr esr 0 0.1
* resistive load drawing iload at 1.2 V
rload vout 0 {1.2 / max(iload, 1n)}

xdut vio vout 0 trim0 trim1 trim2 trim3 en pgood plavr

.control
set num_threads=1
* Take the operating point from a 3 ms start-up transient from zero with
* the supplies at their DC values, because Newton from zero finds the core's
* zero-current state. No op of its own comes first, which would repeat the
* transient: keepopinfo writes the noise analysis's operating point to the
* plot op1, which the check reads. Keep the 1.1 us step: at 1 us one loop
* run and the tt drift run, and at 5 and 10 us or with a supply ramp other
* runs, stalled the npn13G2 self-heating limiter with NaN.
option keepopinfo
optran 0 0 0 1.1u 3m 0

* integrated over the sweep range
noise v(vout) vsupply dec 20 10 100k

* stop when the start missed the running state
let vref_v = op1.v(xdut.xloops.vref)
print vref_v
if vref_v < 0.6
  echo "Error: bandgap core not running"
  quit 1
end
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
