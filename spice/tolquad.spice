.subckt tolquad vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd vss

xbias iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ib1 ibd ib2 ibuf vref vref2 vdd vss bias

* x tied to vref; lp closes the loop at y1, vin2 enters at y2
xcore lp vin2 vref z lp vref vref2 ib1 ibd ib2 ap vdd vss dvcccta

* c1 = 20 pf, z to vin3, sixteen 25 um squares for a common-centroid array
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

* c2 = 20 pf, lp to vin1, drawn like c1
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

xbuffer lp vout vout ibuf vdd vss buffer

.ends tolquad
