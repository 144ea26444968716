tolquad ac responses at code 31
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

vs1 s1 0 dc {vcm} ac 0
vs2 s2 0 dc {vcm} ac 0
vs3 s3 0 dc {vcm} ac 0

.control
* each of the four operating points starts from the nominal one (seeded driver), with tight
* tolerances and no transient fallback; klu with a 10 tohm shunt on the na-level bias nodes,
* as in the sweep bench
option klu rshunt=1e13 reltol=1e-6 vntol=1e-9 abstol=1e-15
optran 1 1 1 0 10u 0
save v(vout) v(vin3)
setplot new
set results = $curplot

* inverted band-pass, vin3 alone
alter vs3 acmag=1
ac dec 400 100 2meg
set bp = $curplot
wrdata response_bp.txt v(vout)
* vin3 beside it, for the Q trim's design phase offsets (make phase-offset)
wrdata response_bp_vin3.txt v(vin3)
let mag = db(v(vout))
meas ac peak_db max mag from=10k to=400k
let rel = mag - peak_db
meas ac f_low when rel=-3.0103 rise=1
meas ac f_high when rel=-3.0103 fall=1
let f0 = sqrt(f_low*f_high)
let ph = 180/pi*cph(-v(vout)/v(vin3))
meas ac peak_phase_deg find ph at=$&f0
setplot $results
let f0 = {$bp}.f0
let q = f0/({$bp}.f_high - {$bp}.f_low)
let f0_khz = f0/1e3
let peak_phase_deg = {$bp}.peak_phase_deg

* low-pass, vin2 alone
setplot $bp
alter vs3 acmag=0
alter vs2 acmag=1
ac dec 400 100 2meg
set lp = $curplot
wrdata response_lp.txt v(vout)
let mag = db(v(vout))
meas ac lp_gain_db find mag at=1k
setplot $results
let lp_gain_db = {$lp}.lp_gain_db

* high-pass, vin1 and vin3
setplot $lp
alter vs2 acmag=0
alter vs1 acmag=1
alter vs3 acmag=1
ac dec 400 100 2meg
set hp = $curplot
wrdata response_hp.txt v(vout)
let mag = db(v(vout))
meas ac hp_gain_db find mag at=600k
setplot $results
let hp_gain_db = {$hp}.hp_gain_db

* notch, all three inputs, depth at the band-pass centre against 1 khz
setplot $hp
alter vs2 acmag=1
ac dec 400 100 2meg
set notch = $curplot
wrdata response_notch.txt v(vout)
let mag = db(v(vout))
meas ac pass_db find mag at=1k
meas ac min_db min mag from=20k to=200k
let f0 = {$bp}.f0
meas ac stop_db find mag at=$&f0
setplot $results
let notch_depth_db = {$notch}.stop_db - {$notch}.pass_db
let notch_min_db = {$notch}.min_db - {$notch}.pass_db

echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "lp_gain_db = $&lp_gain_db"
echo "hp_gain_db = $&hp_gain_db"
echo "notch_depth_db = $&notch_depth_db"
echo "notch_min_db = $&notch_min_db"
echo "peak_phase_deg = $&peak_phase_deg"
.endc
.end
