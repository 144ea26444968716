tolquad operating point at code 31
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

vs1 s1 0 dc {vcm}
vs2 s2 0 dc {vcm}
vs3 s3 0 dc {vcm}

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
* the bias block runs as schematic, so each output's cascode keeps its name; ib1 and ib2 are
* read at the q trim levels' output cascodes, after ib1's temperature term
option klu
op
let ib1_ua = 1e6*abs(@m.xdut.xbias.xqapoc.msky130_fd_pr__pfet_01v8_lvt[id])
let ib2_ua = 1e6*abs(@m.xdut.xbias.xqbpoc.msky130_fd_pr__pfet_01v8_lvt[id])
let ibd_ua = 1e6*abs(@m.xdut.xbias.xibdc.msky130_fd_pr__pfet_01v8_lvt[id])
let ibuf_ua = 1e6*abs(@m.xdut.xbias.xibufc.msky130_fd_pr__pfet_01v8_lvt[id])
let vref_v = v(xdut.vref)
let vref2_v = v(xdut.vref2)
let idd_ua = -1e6*i(vsupply)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibd_ua = $&ibd_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "vref_v = $&vref_v"
echo "vref2_v = $&vref2_v"
echo "idd_ua = $&idd_ua"
.endc
.end
