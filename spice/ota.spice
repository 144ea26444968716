.subckt ota inp inn o1 o2 ib2 ap vdd vss

* tail
xdiode ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 144 um2, the tail copy sets gm2 and so q
xtail tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=12 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 12.5% over xdiode, so gm and gx meet at q = 1 with f0 at code 31 near 61 khz

* input pair
xinp drainp inp tail tail sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ w/l 100 keeps ic under 0.01 at code 63
xinn drainn inn tail tail sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ same as xinp

* loads
* xloadn is two source units: a 7 um and a 14 um finger fall in different model bins
xloadp drainp drainp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ w/l 4 leaves the pair 0.17 v at ss cold; 36 um2 holds the common gain
xloadna drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit; two give w/l 4 for headroom, 49 um2 for the o1 to o2 match
xloadnb drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit

* turnaround
* every sink is one nfet unit of 0.44/20, half of o2; 0.42 wide has a negative pclm at ss
xcopy turn drainp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xloadp
xturna turn turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit, long for low gm/id
xturnb turn turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit

* o2, two source units and two sink units
xsource2a o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit
xsource2b o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit
xsink2a o2 turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit
xsink2b o2 turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit

* o1, 1.223 of o2 with ap low and 0.723 with it high, set on the extracted filter for a flat
* all-pass over the corners; q is centred again through ib1 and ib2 in the bias block
xsource1 o1 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=10.52 l=3.5 ad=3.051 as=3.051 pd=21.62 ps=21.62 $ fixed part of o1, scaled with xsink1
xsink1 o1 turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=13.6 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ fixed part of o1, a ratio of lengths, since the narrow-width terms would spoil one of widths

* the half of o2 that ap removes from o1
xsource1h source1h drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit
xsink1h sink1h turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit
xswitchp o1 ap source1h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drops under 1 mv at 60 na
xswitchn o1 apb sink1h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp apb ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn apb ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

.ends ota
