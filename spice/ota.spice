.subckt ota inp inn o1 o2 ib2 ap vdd vss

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

* o2, two half units
xsource2a o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half unit, half of xloadn
xsource2b o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half unit
xsink2a o2 turn sink2a vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half unit, two of xturn in series, since the kit's bins end at l = 20
xsink2as sink2a turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ lower half of xsink2a
xsink2b o2 turn sink2b vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half unit
xsink2bs sink2b turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ lower half of xsink2b

* o1 is 15.6% stronger than o2, set on the whole filter at tt, to cancel the quadrature
* part of the notch residue that the loop's excess phase leaves at f0
xsource1 o1 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=9.18 l=3.5 ad=2.662 as=2.662 pd=18.94 ps=18.94 $ 0.656 of xloadn, the part that stays in all-pass
xsink1 o1 turn sink1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=15.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ with xsink1s, xturn at 1/0.656 of its length, since the narrow-width terms would spoil a ratio of widths
xsink1s sink1 turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=15.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ lower half of xsink1

* the half unit that ap removes from o1, so o1 falls to 0.656 of o2 and both s-terms of the
* all-pass are one half; a slip that halves o1 instead leaves a 2.7 db peak at f0
xsource1h source1h drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as xsource2a
xsink1h sink1h turn sink1hs vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as xsink2a
xsink1hs sink1hs turn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as xsink2as
xswitchp o1 ap source1h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drops under 1 mv at 60 na
xswitchn o1 apb sink1h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp apb ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn apb ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

.ends ota
