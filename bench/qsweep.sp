tolquad q and f0 at every q code, f0 code 31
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
* solved as the f0 sweep: seeded from the nominal operating point with tight tolerances,
* no transient fallback, the q pins altered in place, and a 10 tohm shunt on the na-level
* bias nodes
option klu rshunt=1e13 reltol=1e-6 vntol=1e-9 abstol=1e-15
optran 1 1 1 0 10u 0
save v(vout)
setplot new
set results = $curplot
let f0 = vector(16)
let q = vector(16)
let level = @vsupply[pwl]
let supply = level[1]

* inverted band-pass centre and bandwidth from the -3 dB points at each q code, as the ac
* bench reads them; the first code is swept over the whole band, each later one around its
* neighbour's -3 dB points, on the same 400-a-decade grid from 15 kHz, so that every code
* meets the same interpolation
let start = 15e3
let stop = 250e3
let code = 0
while code < 16
  let weight = 1
  let bit = 0
  while bit < 4
    let high = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vqtrim$&bit dc = $&high
    let weight = 2*weight
    let bit = bit + 1
  end
  ac dec 400 $&start $&stop
  set sweep = $curplot
  let mag = db(v(vout))
  meas ac peak_db max mag
  let rel = mag - peak_db
  meas ac f_low when rel=-3.0103 rise=1
  meas ac f_high when rel=-3.0103 fall=1
  setplot $results
  let f0[code] = sqrt({$sweep}.f_low*{$sweep}.f_high)
  let q[code] = f0[code]/({$sweep}.f_high - {$sweep}.f_low)
  let start = 15e3*10^(floor(400*log10(0.9*{$sweep}.f_low/15e3))/400)
  let stop = 1.12*{$sweep}.f_high
  destroy $sweep
  let code = code + 1
end

* steps between adjacent q codes and f0's movement, as shares of their values at q code 8
let step = 100*(q[1,15] - q[0,14])/q[8]
let shift = 100*abs(f0/f0[8] - 1)
let q_code0 = q[0]
let q_code8 = q[8]
let q_code15 = q[15]
let q_range_low = q[0]/q[8]
let q_range_high = q[15]/q[8]
let q_step_max_pct = vecmax(step)
let q_step_min_pct = vecmin(step)
let q_f0_shift_pct = vecmax(shift)
let f0_q8_khz = f0[8]/1e3
echo "q_code0 = $&q_code0"
echo "q_code8 = $&q_code8"
echo "q_code15 = $&q_code15"
echo "q_range_low = $&q_range_low"
echo "q_range_high = $&q_range_high"
echo "q_step_max_pct = $&q_step_max_pct"
echo "q_step_min_pct = $&q_step_min_pct"
echo "q_f0_shift_pct = $&q_f0_shift_pct"
echo "f0_q8_khz = $&f0_q8_khz"

* q and f0 at every q code, for the datasheet
let codes = vector(16)
setscale codes
wrdata q_codes.txt q f0
.endc
.end
