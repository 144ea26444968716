* dvcccta, extracted by Magic
.subckt dvcccta y1 y2 x z lp vref vref2 ib1 ibd ib2 ap vdd vss
X35 xdvcc_p2 xdvcc_b xdvcc_zsink xdvcc_p2 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X40 vdd xdvcc_zdrain xdvcc_zgate vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=8
X102 xdvcc_zsink xdvcc_ng sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends dvcccta
