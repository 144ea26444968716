.subckt ota inp inn o1 o2 ib2 vdd vss

* tail
xdiode ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 144 um2, the tail copy sets gm2 and so q
xtail tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=12 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 12.5% over xdiode, so gm and gx meet at q = 1 with f0 at code 31 near 61 khz

* input pair
xinp drainp inp tail tail sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ w/l 100 keeps ic under 0.01 at code 63
xinn drainn inn tail tail sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ same as xinp

* loads
xloadp drainp drainp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ w/l 4 leaves the pair 0.17 v at ss cold; 36 um2 holds the common gain
xloadn drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ w/l 4 for headroom; 49 um2 sets the o1 to o2 match

* turnaround
xcopy turn drainp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xloadp
xturn turn turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long for low gm/id; 15 um2 sets the o1 to o2 match

* o1 is made 15.6% stronger than o2, set on the whole filter at tt, to cancel the
* quadrature part of the notch residue that the loop's excess phase leaves at f0
xsource1 o1 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=16.18 l=3.5 ad=4.692 as=4.692 pd=32.94 ps=32.94 $ 1.156 times xloadn
xsink1 o1 turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=17.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ xturn at 1/1.156 of its length, since the narrow-width terms would spoil a ratio of widths

* o2
xsource2 o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as xloadn
xsink2 o2 turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as xturn

.ends ota
