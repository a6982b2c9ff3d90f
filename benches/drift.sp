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

* Each temperature takes its operating point from a 3 ms start-up transient
* from zero with the supplies at their DC values. A DC temperature sweep from
* such a start stalls the npn13G2 self-heating limiter, so every temperature
* is a separate op, and its figures are carried to the const plot.
optran 0 0 0 1.1u 3m 0
let vref_max = 0
let vref_min_v = 10
let vref_sum = 0
let vout_max = 0
let vout_min = 10
let points = 0
foreach celsius -40 -27.5 -15 -2.5 10 22.5 27 35 47.5 60 72.5 85
  option temp=$celsius
  op
  wrdata drift_{$celsius}.txt v(xdut.xloops.vref) v(vout)
  let vref_here = v(xdut.xloops.vref)
  let vout_here = v(vout)
  set vref_value = $&vref_here
  set vout_value = $&vout_here
  echo drift_point $celsius $vref_value $vout_value
  setplot const

  * collect the box
  let vref_here = $vref_value
  let vout_here = $vout_value
  if vref_here > vref_max
    let vref_max = vref_here
  end
  if vref_here < vref_min_v
    let vref_min_v = vref_here
  end
  if vout_here > vout_max
    let vout_max = vout_here
  end
  if vout_here < vout_min
    let vout_min = vout_here
  end
  let vref_sum = vref_sum + vref_here
  let points = points + 1
end

* fail if the core is off at any temperature
print vref_min_v
if vref_min_v < 0.6
  echo "Error: bandgap core not running over the whole sweep"
end

* box method over 125 C
let vref_mean = vref_sum / points
let tc_ppm = (vref_max - vref_min_v) / (vref_mean * 125) * 1e6
let vout_tc_ppm = (vout_max - vout_min) / (vout_max / 2 + vout_min / 2) / 125 * 1e6
print points tc_ppm vout_tc_ppm
.endc
.end
