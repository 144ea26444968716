buffer block bench

vsupply vdd 0 {vdd}
ibias 0 ibuf 1u
vin source 0 dc {vdd/2} ac 0 pulse({vdd/2} {vdd/2+0.1} 2u 10n 10n 20u 40u)
rin source inp 1k

xbuffer inp fb out ibuf vdd 0 buffer

* loop probe, fb side drives the inn gate
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* adc sampling load
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload3 out 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload4 out 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
save out fb inp vsupply#branch vprobe#branch

op
let idd_ua = -i(vsupply)*1e6
let offset_mv = (v(out)-v(inp))*1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* voltage then current injection
alter @vprobe[acmag] = 1
ac dec 40 1k 1g
set voltplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
alter @iprobe[acmag] = 0
let tv = -{$voltplot}.v(out)/{$voltplot}.v(fb)
let ti = i(vprobe)/(1-i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = cph(loop)*180/pi
meas ac ugf when loopdb=0
meas ac phugf find loopph at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180+phugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* follower phase at the pole frequency
alter @vin[acmag] = 1
ac lin 1 61.24k 61.24k
let phase_61k_deg = cph(v(out)/v(inp))*180/pi
echo "phase_61k_deg = $&phase_61k_deg"

* clear the save list, noise will not run with one
delete all
noise v(out) vin dec 20 1k 200k
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

* 100 mV step, settling to 1 mV
save out
tran 5n 12u
let err = abs(v(out)-v(out)[length(v(out))-1])
meas tran settle when err=1m cross=last
let settle_ns = (settle-2u)*1e9
echo "settle_ns = $&settle_ns"
.endc

.end
