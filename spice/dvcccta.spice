.subckt dvcccta y1 y2 x z lp vref vref2 ib1 ibd ib2 ap vdd vss

* dda loop closed here, so a bench can break w to wf
xdvcc y1 y2 w w x z vref ib1 ibd vdd vss dvcc

* o1 damps z, o2 integrates onto lp
xota z vref2 z lp ib2 ap vdd vss ota

.ends dvcccta
