tolquad loop gains of the dvcc input loop and the output buffer
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include bench/fixture.sp

* the drawn core ties w to wf inside, so the dda loop is opened on the dvcc and
* ota schematics
.include spice/dvcc.spice
.include spice/ota.spice

vs1 s1 0 dc {vcm}
vs2 s2 0 dc {vcm}
vs3 s3 0 dc {vcm}

* the macro drawn open at w to wf and at the buffer's out to inn
xbias iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ib1 ibd ib2 ibuf vref vref2 vdd 0 bias
xdvcc y1 vin2 w wf vref z vref ib1 ibd vdd 0 dvcc
xota z vref2 z lp ib2 ap vdd 0 ota
xbuffer lp inn vout ibuf vdd 0 buffer
xc1_1 z vin3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1_2 z vin3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1_3 z vin3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1_4 z vin3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2_1 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2_2 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2_3 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2_4 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* the filter loop stays closed at dc only, so the dda loop is read alone
lbreak lp y1 1g
cbreak y1 s2 1

* tian probes, load side first
vprobe_w wf w dc 0 ac 0
iprobe_w 0 wf dc 0 ac 0
vprobe_b inn vout dc 0 ac 0
iprobe_b 0 inn dc 0 ac 0

.control
* seeded from the nominal operating point, with tight tolerances and no transient fallback
option reltol=1e-6 vntol=1e-9 abstol=1e-15
optran 1 1 1 0 10u 0
save v(wf) v(inn) vprobe_w#branch vprobe_b#branch
* dvcc input loop
alter vprobe_w acmag=1
ac dec 40 10 100meg
set voltage = $curplot
alter vprobe_w acmag=0
alter iprobe_w acmag=1
ac dec 40 10 100meg
let gain = -1/(1-1/(2*({$voltage}.vprobe_w#branch*v(wf)-{$voltage}.v(wf)*vprobe_w#branch)+{$voltage}.v(wf)+vprobe_w#branch))
let mag = db(gain)
let ph = 180/pi*cph(gain)
let ph = ph - 360*floor(ph[0]/360 + 0.5)
meas ac dvcc_ugf_hz when mag=0 fall=1
meas ac dvcc_phase find ph when mag=0 fall=1
let dvcc_pm_deg = 180 + dvcc_phase
let dvcc_ugf_khz = dvcc_ugf_hz/1e3
echo "dvcc_pm_deg = $&dvcc_pm_deg"
echo "dvcc_ugf_khz = $&dvcc_ugf_khz"
alter iprobe_w acmag=0

* output buffer
alter vprobe_b acmag=1
ac dec 40 10 100meg
set voltage = $curplot
alter vprobe_b acmag=0
alter iprobe_b acmag=1
ac dec 40 10 100meg
let gain = -1/(1-1/(2*({$voltage}.vprobe_b#branch*v(inn)-{$voltage}.v(inn)*vprobe_b#branch)+{$voltage}.v(inn)+vprobe_b#branch))
let mag = db(gain)
let ph = 180/pi*cph(gain)
let ph = ph - 360*floor(ph[0]/360 + 0.5)
meas ac buffer_ugf_hz when mag=0 fall=1
meas ac buffer_phase find ph when mag=0 fall=1
let buffer_pm_deg = 180 + buffer_phase
let buffer_ugf_mhz = buffer_ugf_hz/1e6

echo "buffer_pm_deg = $&buffer_pm_deg"
echo "buffer_ugf_mhz = $&buffer_ugf_mhz"
.endc
.end
