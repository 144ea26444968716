tolquad all-pass at code 31, ap high, all three inputs driven
.param code=31
.param qcode=8
.param ap=1
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

* condition (v) of the reference paper: vin1 = vin2 = vin3, with ap high
vs1 s1 0 dc {vcm} ac 1
vs2 s2 0 dc {vcm} ac 1
vs3 s3 0 dc {vcm} ac 1

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
* solver as in the ac bench, for the extracted core's mismatch samples
option klu rshunt=1e13
save v(vout)
ac dec 400 100 2meg

* ripple: largest less smallest gain at vout, 1 khz to 500 khz
let mag = db(v(vout))
meas ac gain_max_db max mag from=1k to=500k
meas ac gain_min_db min mag from=1k to=500k
meas ac gain_f0_db find mag at=61.24k
let ap_ripple_db = gain_max_db - gain_min_db

* pole q from the phase. for an all-pass of pole q, with x = f/f0, the phase of vout against
* the inputs falls from 0 to -360 degrees as -2 atan(x/(q (1 - x^2))): it passes -90 where
* x/(1 - x^2) = q and -270 where x/(x^2 - 1) = q. the two roots are
* x90 = (sqrt(1 + 4 q^2) - 1)/(2 q) and x270 = (sqrt(1 + 4 q^2) + 1)/(2 q), so that
* x90 x270 = 1 and x270 - x90 = 1/q: f0 = sqrt(f90 f270) and q = f0/(f270 - f90), the same
* reading as the band-pass -3 db points. the phase is unwrapped by cph (never vp, whose wrap
* meas would cross) and taken from 100 hz, where it starts at 0
let ph = 180/pi*cph(v(vout))
meas ac f90 when ph=-90 fall=1
meas ac f270 when ph=-270 fall=1
meas ac ap_phase_f0_deg find ph at=61.24k
let f0 = sqrt(f90*f270)
let ap_q = f0/(f270 - f90)
let ap_f0_khz = f0/1e3

echo "ap_ripple_db = $&ap_ripple_db"
echo "ap_q = $&ap_q"
echo "ap_f0_khz = $&ap_f0_khz"
echo "ap_gain_f0_db = $&gain_f0_db"
.endc
.end
