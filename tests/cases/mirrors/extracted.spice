* dvcccta, extracted by Magic
.subckt dvcccta y1 y2 x z lp vref vref2 ib1 ibd ib2 ap vdd vss
X7 xdvcc_ng xdvcc_zsink vss xdvcc_ng sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X12 vss xdvcc_zsink xdvcc_ng xdvcc_ng sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X35 xdvcc_p2 xdvcc_b xdvcc_zsink xdvcc_p2 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X154 xdvcc_q4 xdvcc_ng xdvcc_zsink vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X40 vdd xdvcc_zdrain xdvcc_zgate vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=8
X18 vdd xdvcc_zgate xdvcc_zdrain vdd sky130_fd_pr__pfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=9.6
X102 xdvcc_zsink xdvcc_ng sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X104 xdvcc_miller w sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw259 xdvcc_ng xdvcc_zsink 8.57894e-14
Cw129 vss xdvcc_zsink 2.45527e-14
.ends dvcccta

.subckt buffer inp inn out ibuf vdd vss
xfollow out xdvcc_zsink xdvcc_ng vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends buffer
