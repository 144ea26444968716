tolquad start-up from a 10 us supply ramp
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad
.param ramp=1

* the preamp's common mode rises with the supply
bs1 s1 0 v = v(vdd)/2
bs2 s2 0 v = v(vdd)/2
bs3 s3 0 v = v(vdd)/2

.control
save v(vout) v(vin2)
tran 0.2u 400u
let final = v(vout)[length(v(vout))-1]
let error = abs(v(vout) - final)
meas tran settle_s when error=2m cross=last
let settle_us = 1e6*settle_s
echo "settle_us = $&settle_us"
.endc
.end
