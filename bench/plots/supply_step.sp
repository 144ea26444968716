tolquad z mirror nodes after a 10 mV supply step
.param code=63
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
option klu

* the supply steps by 10 mV at 5 us, its only disturbance; the ringing is read 145 to 150 us after it
op
let step = v(vdd) + 0.01
alter @vsupply[pwl] = [ 0 $&v(vdd) 5u $&v(vdd) 5.004u $&step ]
save xdut.xcore.xdvcc_zsink xdut.xcore.xdvcc_zdrain xdut.z vout
tran 4n 155u 0 4n
meas tran zsink_pp pp v(xdut.xcore.xdvcc_zsink) from=150u to=155u
meas tran zdrain_pp pp v(xdut.xcore.xdvcc_zdrain) from=150u to=155u
meas tran z_pp pp v(xdut.z) from=150u to=155u
let zsink_pp_mv = 1e3*zsink_pp
let zdrain_pp_mv = 1e3*zdrain_pp
let z_pp_mv = 1e3*z_pp
echo "zsink_pp_mv = $&zsink_pp_mv"
echo "zdrain_pp_mv = $&zdrain_pp_mv"
echo "z_pp_mv = $&z_pp_mv"
.endc
.end
