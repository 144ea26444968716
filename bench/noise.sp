tolquad lp output noise at code 31
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

vs1 s1 0 dc {vcm}
vs2 s2 0 dc {vcm} ac 1
vs3 s3 0 dc {vcm}

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
* no save list here: .noise keeps nothing while one is active
noise v(vout) vs2 dec 50 1k 200k
let lp_uvrms = 1e6*onoise_total
echo "lp_uvrms = $&lp_uvrms"
.endc
.end
