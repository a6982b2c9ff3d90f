* PLAVR top level

.subckt plavr vio vout vss trim0 trim1 trim2 trim3 en pgood
xloops vio vout vss trim0 trim1 trim2 trim3 en pgood ea ea gate gate plavr_open
.ends

* Both feedback loops open at block ports, so a bench can put a loop
* probe between the error amplifier and the buffer, or between the
* bandgap amplifier and the core's mirror gate.
.subckt plavr_open vio vout vss trim0 trim1 trim2 trim3 en pgood ea ea_buf gate gate_core

* reference, from vout
xcore vout gate_core va vb vref icopy vss bandgap_core
xbgamp vout va vb gate vss bandgap_amp
xfilter vref vpre preset vref_f vss ref_filter

* start-up and bias, from vio
xstartup vio vout va gate vpre lag tail buf preset pgate hold enl enh pr vss startup
xbias vio icopy tail buf vss bias

* power-down and power good
xenable vio en pr vout vhi enl disl enh vss enable
xgood vhi fb vref icopy hold preset disl pgood vss power_good

* regulation loop
xamp vio vref_f fb tail ea lag enh vss error_amp
xbuffer vio ea_buf pgate buf enh vss buffer
xlimit vio pgate ea vss current_limit
xpass vio pgate vout pass_device
xdivider vout trim0 trim1 trim2 trim3 fb vss divider

* wire loads between blocks
xwgate gate vss cparasitic c=15f ; mirror gate line across the core
xwva va vss cparasitic c=5f
xwvref vref vss cparasitic c=5f
xwvreff vref_f vss cparasitic c=8f
xwfb fb vss cparasitic c=8f
xwicopy icopy vss cparasitic c=10f
xwtail tail vss cparasitic c=8f
xwbuf buf vss cparasitic c=8f
xwvpre vpre vss cparasitic c=8f
xwpreset preset vss cparasitic c=8f
xwea ea vss cparasitic c=10f
xwpgate pgate vss cparasitic c=40f ; gate bus along the pass array
xwhold hold vss cparasitic c=8f
xwvhi vhi vss cparasitic c=15f
xwpr pr vss cparasitic c=8f
xwenl enl vss cparasitic c=8f
xwdisl disl vss cparasitic c=15f
xwenh enh vss cparasitic c=15f
.ends
