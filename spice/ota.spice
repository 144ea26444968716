.subckt ota inp inn o1 o2 ib2 ap vdd vss

* tail
xdiode ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 144 um2, the tail copy sets gm2 and so q
xtail tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=12 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 12.5% over xdiode, so gm and gx meet at q = 1 with f0 at code 31 near 61 khz

* input pair
xinp drainp inp tail tail sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ w/l 100 keeps ic under 0.01 at code 63
xinn drainn inn tail tail sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ same as xinp

* loads; xloadn is two units of the drainn mirror, each the same finger as every source unit of o1
* and o2: a 7 um finger and a 14 um one fall in different model bins, which put 2.6 mV of
* systematic offset on o2 when o2 was split into 7 um halves against a 14 um xloadn
xloadp drainp drainp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ w/l 4 leaves the pair 0.17 v at ss cold; 36 um2 holds the common gain
xloadna drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit; two give w/l 4 for headroom, 49 um2 for the o1 to o2 match
xloadnb drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit

* turnaround; every sink of o1 and o2 is built from one nfet unit, w 0.44 l 20, a half of o2.
* two units in parallel have about the w/l of the old single 0.75/20 sink (0.044 against 0.0375),
* so the sinks keep their strong inversion and about their gate area (xturn 17.6 um2 against 15),
* and the gate area on turn stays near the landed 43 um2 (51 um2) instead of the 128 um2 of
* series stacks, so the turnaround pole and the mirror lag (3.9 degrees at f0) hold. the unit is
* 0.44 wide, not 0.42: at 0.42 and l near 20 the kit's ss model has a negative pclm, and the
* filter's operating point fails at ss_cold
xcopy turn drainp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xloadp
xturna turn turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit, long for low gm/id
xturnb turn turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit

* o2, two source units and two sink units
xsource2a o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit
xsource2b o2 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit
xsink2a o2 turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit
xsink2b o2 turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit

* o1 is 20.3% stronger than o2 (1.203 on the block bench, 0.703 with ap high), set on the
* extracted core in the filter: with ap high that is where the all-pass is flattest over the
* corners (ripple 0.52 db at tt, 0.54 at ss_cold, 0.76 at ff_hot), and with ap low it still
* cancels most of the quadrature part of the notch residue that the loop's excess phase leaves
* at f0 (notch -26.6 db at tt). the loop's excess phase enters the all-pass denominator's s-term
* by more than its numerator's, so the all-pass wants more o1 than the notch: at 1.156 the
* extracted all-pass peaks by 1.2 db at f0 (1.6 db of ripple at ff_hot). the price is q, about
* 2.5% under the 1.156 design (0.947 at tt, 0.920 at ss_cold, extracted), to be taken back
* through ib2/ib1 in the bias block, which also moves the all-pass q with it.
* the fixed part stays in all-pass. its source is one 10.21 um finger, in the model bin above
* the 7 um units, and its sink one unit at 14.01 of its 20 um length (a ratio of lengths, since
* the narrow-width terms would spoil a ratio of widths); the two are scaled together, which
* leaves o1 next to no systematic current of its own (offset_o1_o2_mv 0.13 on the block bench)
xsource1 o1 drainn vdd vdd sky130_fd_pr__pfet_01v8 w=10.52 l=3.5 ad=3.051 as=3.051 pd=21.62 ps=21.62 $ fixed part of o1
xsink1 o1 turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=13.6 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ fixed part of o1

* the half of o2 that ap removes from o1, one source unit and one sink unit, so o1 falls by half
* of o2, to 0.703 of it, and the all-pass's two s-terms come out about equal; a slip that halves o1
* instead leaves a peak of about 2.7 db at f0 (finding t1)
xsource1h source1h drainn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ source unit
xsink1h sink1h turn vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=20 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ sink unit
xswitchp o1 ap source1h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drops under 1 mv at 60 na
xswitchn o1 apb sink1h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvp apb ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvn apb ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

.ends ota
