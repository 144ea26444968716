tolquad core, the drawn dvcccta with c1 and c2, band-pass at lp
.param vcm={vdd/2}
.include spice/dvcccta.spice

vsupply vdd 0 {vdd}

* bias block outputs at tt and code 31, read from the operating point of the
* bias block bench (make bias-block, tt).
* the currents are ptat like the reference they are mirrored from, and vref and
* vref2 follow the supply as the bias block's divider taps do
bib1 vdd ib1 i = 164.1n*(temper+273.15)/300.15
bibd vdd ibd i = 497.4n*(temper+273.15)/300.15
bib2 vdd ib2 i = 584.5n*(temper+273.15)/300.15
vref vref 0 dc {0.6233*vdd}
vref2 vref2 0 dc {vdd/2}

* inputs through the preamp's 1 kohm
vs1 s1 0 dc {vcm} ac 0
vs2 s2 0 dc {vcm} ac 0
vs3 s3 0 dc {vcm} ac 1
rin1 s1 vin1 1k
rin2 s2 vin2 1k
rin3 s3 vin3 1k

* x tied to vref; lp closes the loop at y1, vin2 enters at y2
xdut lp vin2 vref z lp vref vref2 ib1 ibd ib2 vdd 0 dvcccta

* c1 = 20 pf, z to vin3
xc1_1 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_2 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_3 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_4 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_5 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_6 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_7 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_8 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_9 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_10 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_11 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_12 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_13 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_14 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_15 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1_16 z vin3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* c2 = 20 pf, lp to vin1
xc2_1 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_2 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_3 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_4 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_5 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_6 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_7 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_8 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_9 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_10 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_11 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_12 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_13 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_14 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_15 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_16 lp vin1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.control
save v(lp)

* inverted band-pass at lp from vin3; f0 is the geometric mean of the -3 db points
ac dec 400 100 2meg
let mag = db(v(lp))
meas ac peak_db max mag from=10k to=400k
let rel = mag - peak_db
meas ac f_low when rel=-3.0103 rise=1
meas ac f_high when rel=-3.0103 fall=1
let f0 = sqrt(f_low*f_high)
let q = f0/(f_high - f_low)
let f0_khz = f0/1e3

echo "f0_khz = $&f0_khz"
echo "q = $&q"
.endc

.end
