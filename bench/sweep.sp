tolquad f0 at every trim code
.param code=0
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
* every operating point starts from the nominal code's, which the seeded driver gives as
* .nodeset lines, and fails rather than fall back on a transient one. newton from a seed
* stops within reltol of where it started, which left f0 up to 0.35% short at the far codes,
* so the tolerances are tight. the trim pins are altered in place, since a reset re-reads
* the deck, and a 10 tohm shunt on the na-level bias nodes leaves 0.1 pa a volt
option klu rshunt=1e13 reltol=1e-6 vntol=1e-9 abstol=1e-15
optran 1 1 1 0 10u 0
save v(vout)
setplot new
set results = $curplot
let f0 = vector(64)
let level = @vsupply[pwl]
let supply = level[1]

* band-pass centre from the -3 dB points at each code
* the first code is swept over the whole band, each later one only around its
* neighbour's -3 dB points, on the same 300-a-decade grid from 15 kHz
let start = 15e3
let stop = 250e3
let code = 0
while code < 64
  let weight = 1
  let bit = 0
  while bit < 6
    let high = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vtrim$&bit dc = $&high
    let weight = 2*weight
    let bit = bit + 1
  end
  ac dec 300 $&start $&stop
  set sweep = $curplot
  let mag = db(v(vout))
  meas ac peak_db max mag
  let rel = mag - peak_db
  meas ac f_low when rel=-3.0103 rise=1
  meas ac f_high when rel=-3.0103 fall=1
  setplot $results
  let f0[code] = sqrt({$sweep}.f_low*{$sweep}.f_high)
  let start = 15e3*10^(floor(300*log10(0.93*{$sweep}.f_low/15e3))/300)
  let stop = 1.08*{$sweep}.f_high
  destroy $sweep
  let code = code + 1
end

let step = 100*(f0[1,63]/f0[0,62] - 1)
let f0_code0_khz = f0[0]/1e3
let f0_code31_khz = f0[31]/1e3
let f0_code63_khz = f0[63]/1e3
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
echo "f0_code0_khz = $&f0_code0_khz"
echo "f0_code31_khz = $&f0_code31_khz"
echo "f0_code63_khz = $&f0_code63_khz"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"

* f0 at every code against the code, for the datasheet
let codes = vector(64)
setscale codes
wrdata f0_codes.txt f0
.endc
.end
