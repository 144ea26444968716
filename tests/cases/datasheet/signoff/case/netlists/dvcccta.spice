* dvcccta, extracted by Magic
.subckt dvcccta y1 y2 x z lp vref vref2 ib1 ibd ib2 vdd vss
.ends
