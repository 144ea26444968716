.subckt dvcc y1 y2 w wf x z vref ib1 ibd vdd vss

* dda bias
xmd0 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA input diode, 120 um2 so the tails match
xmd1 tail1 ibd vss vss sky130_fd_pr__nfet_01v8 w=11.67 l=20 nf=1 ad=3.384 as=3.384 pd=23.92 ps=23.92 $ 0.35 uA tail, its ratio to xmd2 sets the dda gain and so gx; w/l as before at 233 um2 for q
xmd2 tail2 ibd vss vss sky130_fd_pr__nfet_01v8 w=11.67 l=20 nf=1 ad=3.384 as=3.384 pd=23.92 ps=23.92 $ matched to xmd1
xmd3 w ibd vss vss sky130_fd_pr__nfet_01v8 w=21 l=12 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ 1.05 uA, so xmo runs at three times xml2

* dda input pairs
xmi1 sum y1 tail1 vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ weak inversion, 96 um2 for offset; regular vt since vref sits above the y inputs
xmi2 diode y2 tail1 vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ matched to xmi1
xmi3 sum vref tail2 vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ matched to xmi1
xmi4 diode wf tail2 vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ matched to xmi1

* dda load and second stage
xml1 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ w/l 8 as before at 72 um2, since the load's offset passes to the input at 1.3 mV/mV
xml2 sum diode vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matched to xml1
xmo w sum vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ three times xml2 at three times its current, so sum sits at the diode voltage
xmc sum vdd miller vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, about 1/gm of xmo to null the miller zero
xcc miller w sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF miller, unity gain near 1.2 MHz for 55 degrees at every corner

* x stage bias
* each ib1 unit carries an lvt cascode on its own gate, the diode as well, so that every unit's
* drain sits at the same fixed voltage whatever b, d1 and n1 do over supply and temperature
xmb0 ib1base ib1 ib1stack vss sky130_fd_pr__nfet_01v8 w=15.95 l=8 nf=2 ad=2.313 as=4.625 pd=16.53 ps=33.06 $ ib1 input diode, one 15.95/16 device with xmb0s; its width against the 8/8 units sets gx, and so q
xmb0s ib1stack ib1 vss vss sky130_fd_pr__nfet_01v8 w=15.95 l=8 nf=2 ad=2.313 as=4.625 pd=16.53 ps=33.06 $ lower half of the xmb0 stack, which has four times the area of one unit for q
xmbc0 ib1 ib1 ib1base vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ w/l 18 holds the unit drain 4 ut above the vth step
xmb1 sinkbase ib1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two 8/8 units, the sink for xmp1 at d1
xmbc1 d1 ib1 sinkbase vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ same density as xmbc0
xmb2 pbase ib1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two 8/8 units into the pfet diode
xmbc2 pbias ib1 pbase vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ same density as xmbc0
xmb3 zgate ib1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two 8/8 units for the pfet mirror follower, which must lift zdrain clear of n2 at ss cold
xmb7 b ib1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ an eighth of the loop current through xpc1; b is too low for a cascode at ss cold
xmb4 ptop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ pfet diode at twice ib1, 144 um2 for the source into n1
xmb4c pbias pbias ptop vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ puts the diode's drain at the vth step below vdd, near n1's level
xmb5 n1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ source for xmn1 at n1; a is too high for a cascode at ss cold
xmb8 a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ an eighth of the loop current through xnc1
xmb6 ng pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice ib1 for the nfet mirror follower, so ng keeps its pole with the larger mirror

* translinear x loop
* the loop runs at twice ib1 and each z mirror passes half of the xmn2 and xmp2 currents, so gx
* at z is as before with twice the gate area behind it. x returns twice the signal current into
* vref, whose follower is then part of the filter: at four times ib1 q rose 8% and the notch
* fell to -20 db, so keep the ratio at two unless vref is made stiffer
xmn1 n1 a w w sky130_fd_pr__nfet_01v8 w=90 l=0.45 nf=8 ad=13.05 as=16.31 pd=92.32 ps=115.4 $ w/l 100 for ic below 0.01 at twice ib1; 40 um2 for q
xmn2 n2 a x x sky130_fd_pr__nfet_01v8 w=90 l=0.45 nf=8 ad=13.05 as=16.31 pd=92.32 ps=115.4 $ matched to xmn1
xmp1 d1 b w w sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 $ w/l 200 for ic below 0.01 at twice ib1; 100 um2 for q
xmp2 p2 b x x sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 $ matched to xmp1

* output drains held at the diode drains
* the lvt diodes run at an eighth of the loop current, which leaves xmn1 and xmp1 their threshold
* steps of drain voltage and more, and the matched cascodes put n2 and p2 at the same levels
xnc1 a a n1 n1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ w/l 100 at an eighth of the loop current, the density of xnc2
xnc2 zdrain a n2 n2 sky130_fd_pr__nfet_01v8_lvt w=240 l=0.3 nf=16 ad=34.8 as=39.15 pd=244.6 ps=275.2 $ w/l 800 puts n2 at n1
xpc1 b b d1 d1 sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w/l 1/4 at an eighth of the loop current, the density of xpc2
xpc2 zsink b p2 p2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w/l 2 keeps xpc1 above 4 ut at ff hot

* z mirrors
xmz1 zdrain zgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=9.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one of two 2.4/9.6 units; w/l 0.25 leaves zdrain above n2 at ss cold
xmz1b zdrain zgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=9.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ second unit of xmz1, a separate instance so the 2:1 ratio holds in the models
xmz2 z zgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=9.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one unit, 23 um2 for q and offset
xmz3 vdd zdrain zgate vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ follower sets zdrain a vgs above zgate at twice ib1, long for room over n2
xmf vss zsink ng ng sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ follower holds zsink low enough for xpc2 at ss cold
xcz zsink ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF across the follower, the largest unit, for 55 degrees in the z-sink mirror loop; the follower bootstraps it at f0, so it adds no lag there
xnz4 zsink ng q4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of two units of xnz5; lvt puts q4 a vth step below ng
xnz4b zsink ng q4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of xnz4
xnz5 z ng q5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xnz4, so q5 follows q4 whatever z does
xmz4 q4 ng vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=12 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one of two 2.4/12 units; w/l 0.2 halves the current error per mV against w/l 0.4 and stays saturated under the cascode
xmz4b q4 ng vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=12 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ second unit of xmz4, a separate instance so the 2:1 ratio holds in the models
xmz5 q5 ng vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=12 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one unit, 29 um2 for q; w/l 0.1 would slow start-up to 330 us at ss cold

.ends
