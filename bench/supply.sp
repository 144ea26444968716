tolquad idle supply current at code 31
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
save i(vsupply)
tran 1u 300u
let idd = -i(vsupply)
meas tran idd_a avg idd from=200u to=300u
let idd_ua = 1e6*idd_a
echo "idd_ua = $&idd_ua"
.endc
.end
