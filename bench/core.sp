tolquad core, the drawn dvcccta in the filter, band-pass at lp
.param vcm={vdd/2}
.param code=31
.param qcode=8
.param ap=0
.include spice/dvcccta.spice
.include spice/bias.spice
.include spice/buffer.spice
.include spice/tolquad.spice
.include bench/fixture.sp

* the bias block, buffer and capacitors as schematic around the drawn core. an ideal vref
* would hide the follower's output resistance, which x's signal current makes part of q
xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

* inverted band-pass from vin3
vs1 s1 0 dc {vcm} ac 0
vs2 s2 0 dc {vcm} ac 0
vs3 s3 0 dc {vcm} ac 1

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
save v(xdut.lp)

* inverted band-pass at lp from vin3; f0 is the geometric mean of the -3 db points
ac dec 400 100 2meg
let mag = db(v(xdut.lp))
meas ac peak_db max mag from=10k to=400k
let rel = mag - peak_db
meas ac f_low when rel=-3.0103 rise=1
meas ac f_high when rel=-3.0103 fall=1
let f0 = sqrt(f_low*f_high)
let q = f0/(f_high - f_low)
let f0_khz = f0/1e3

echo "f0_khz = $&f0_khz"
echo "q = $&q"
.endc

.end
