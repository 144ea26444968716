.subckt dvcccta y1 y2 x z lp vref vref2 ib1 ibd ib2 ap vdd vss
xdvcc y1 y2 w w x z vref ib1 ibd vdd vss dvcc
.ends dvcccta

.subckt dvcc y1 y2 w wf x z vref ib1 ibd vdd vss
xpc2 zsink b p2 p2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
xmz3 vdd zdrain zgate vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ follower
xmf vss zsink ng ng sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ follower
xcz zsink ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ across the follower
xnz4 zsink ng q4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
.ends
