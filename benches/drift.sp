PLAVR reference drift, -40 to 85 C
.include cells/plavr.spice

vsupply supply 0 {vdd}
rsupply supply vio 0.5

* default trim code 8, pins through 10 kOhm
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vout 10k

* output capacitor, no load
cout vout esr 1u
resr esr 0 0.1
rload vout 0 1.2g

xdut vio vout 0 trim0 trim1 trim2 trim3 plavr

.control
set num_threads=1
* Start each sweep from a 3 ms start-up transient from zero at 27 C, with the
* supplies at their DC values, and follow the running state from there.
optran 0 0 0 1u 3m 0

* sweep up and down from room temperature
dc temp 27 85 5.8
* reset drops the optran setting, so give it again
reset
optran 0 0 0 1u 3m 0
dc temp 27 -40 -6.7
let vref_hot = dc1.v(xdut.xloops.vref)
let vout_hot = dc1.v(vout)
let vref_cold = dc2.v(xdut.xloops.vref)
let vout_cold = dc2.v(vout)

* fail if the core is off at any temperature
let vref_min_v = min(vecmin(vref_hot), vecmin(vref_cold))
print vref_min_v
if vref_min_v < 0.6
  echo "Error: bandgap core not running over the whole sweep"
end

* box method over 125 C
let vref_max = max(vecmax(vref_hot), vecmax(vref_cold))
let vref_mean = (mean(vref_hot) * length(vref_hot) + mean(vref_cold) * length(vref_cold)) / (length(vref_hot) + length(vref_cold))
let tc_ppm = (vref_max - vref_min_v) / (vref_mean * 125) * 1e6
let vout_max = max(vecmax(vout_hot), vecmax(vout_cold))
let vout_min = min(vecmin(vout_hot), vecmin(vout_cold))
let vout_tc_ppm = (vout_max - vout_min) / (vout_max / 2 + vout_min / 2) / 125 * 1e6
print tc_ppm vout_tc_ppm
.endc
.end
