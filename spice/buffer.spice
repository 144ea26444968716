.subckt buffer inp inn out ibuf vdd vss

* bias mirror
xdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA diode, long for mirror accuracy
xtail tail ibuf vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 2.25 uA tail sets gm of the pair
xsink out ibuf vss vss sky130_fd_pr__nfet_01v8 w=70 l=4 nf=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ about 9 uA, rest of the current budget

* input pair, body at the tail in an isolated p-well for headroom at 1.62 V
xinn mirror inn tail tail sky130_fd_pr__nfet_01v8 w=160 l=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion, 320 um2 holds the pair's offset near 0.19 mV; wider costs phase margin
xinp first inp tail tail sky130_fd_pr__nfet_01v8 w=160 l=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matched to xinn

* degenerated load mirror
xloadm mirror mirror srcm vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ lvt for headroom, 120 um2 for offset
xloadf first mirror srcf vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ lvt for headroom, 120 um2 for offset
xdegm vdd srcm vss sky130_fd_pr__res_high_po w=0.5 l=150 $ about 100 kOhm, cuts the load's share of offset to a third
xdegf vdd srcf vss sky130_fd_pr__res_high_po w=0.5 l=150 $ about 100 kOhm, matched to xdegm

* output stage
xout out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ gate near the mirror level for low systematic offset, retuned for the wider pair

* miller compensation
* the nulling resistor sits well above 1/gm of xout so that its zero cancels the load pole
xnull first comp vss sky130_fd_pr__res_high_po w=0.5 l=100 $ about 67 kOhm, zero near the load pole
xcc1 comp out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ three plates, about 1.6 pF
xcc2 comp out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ three plates, about 1.6 pF
xcc3 comp out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ three plates, about 1.6 pF

.ends
