tolquad lp distortion, 30 mvpp at 15 khz
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.param tone=15k
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

vs1 s1 0 dc {vcm}
vs2 s2 0 dc {vcm} sin({vcm} 15m {tone})
vs3 s3 0 dc {vcm}

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
save v(vout)
let period = 1/15k
let step = period/400
let start = 4*period
let stop = 8*period
tran $&step $&stop $&start $&step
linearize v(vout)

* fourier series over four whole periods, last sample dropped
let points = length(v(vout)) - 1
let last = points - 1
let y = v(vout)[0,$&last] - mean(v(vout)[0,$&last])
let t = time[0,$&last]
let w = 2*pi*15k
let power = 0
let k = 2
while k < 10
  let power = power + mean(y*cos(k*w*t))^2 + mean(y*sin(k*w*t))^2
  let k = k + 1
end
let fundamental = mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2
let thd_db = 10*log10(power/fundamental)
let amplitude_mv = 2e3*sqrt(fundamental)
echo "thd_db = $&thd_db"
echo "out_amplitude_mv = $&amplitude_mv"
.endc
.end
