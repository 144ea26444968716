tolquad band-pass response at a held trim code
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
vs3 s3 0 dc {vcm} ac 1

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
* klu, as in the ac bench
option klu

* the code that the trim pins carry, to show which one ran
op
let code = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5))/v(vdd)
echo "code = $&code"

save v(vout)
ac dec 400 10k 400k
wrdata response_bp.txt vr(vout) vi(vout)
let mag = db(v(vout))
meas ac peak_db max mag
let rel = mag - peak_db
meas ac f_low when rel=-3.0103 rise=1
meas ac f_high when rel=-3.0103 fall=1
let f0_khz = sqrt(f_low*f_high)/1e3
echo "f0_khz = $&f0_khz"
.endc
.end
