tolquad lp two-tone transient, 5 khz and 500 khz
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

vs1 s1 0 dc {vcm}
vs2 s2 0 dc {vcm} sin({vcm} 10m 5k)
vs3 s3 0 dc {vcm}
vs2b s2b 0 dc {vcm} sin({vcm} 10m 500k)
* the second tone rides on vin2 through its own 1 kohm, from the common mode so that vin2 stays at vdd/2
rin2b s2b vin2 1k

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
save v(vout) v(vin2)
let step = 20n
tran $&step 600u 200u $&step
linearize v(vout) v(vin2)
let points = length(v(vout)) - 1
let last = points - 1
let t = time[0,$&last]
let y = v(vout)[0,$&last]
let x = v(vin2)[0,$&last]

* phasors at each tone over two whole periods of 5 khz
let w = 2*pi*5k
let out_low = mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2
let in_low = mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2
let w = 2*pi*500k
let out_high = mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2
let in_high = mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2
let lp_gain_db = 10*log10(out_low/in_low)
let lp_stop_db = 10*log10(out_high/in_high) - lp_gain_db
echo "lp_gain_db = $&lp_gain_db"
echo "lp_stop_db = $&lp_stop_db"
.endc
.end
