tolquad start-up from a 10 us supply ramp, at code 31 and at the slowest settings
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
* no transient fallback: its 10 us ramp ends unsettled, so a failed operating point must fail the run
optran 1 1 1 0 10u 0
save v(vout)
setplot new
set results = $curplot
let level = @vsupply[pwl]
let supply = level[3]

* settings: code 31, q code 8, ap low, then the two slowest of the start-up table, code 0 and
* ap high at q code 15 (the tail goes as 2q/w0) and at q code 0 (the least ib1, slowest at
* ss_cold). the pins are altered in place, since a reset re-reads the deck
compose codes values 31 0 0
compose qcodes values 8 15 0
compose modes values 0 1 1
let settle = vector(3)
let setting = 0
while setting < 3
  let code = codes[setting]
  let weight = 1
  let bit = 0
  while bit < 6
    let high = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vtrim$&bit dc = $&high
    let weight = 2*weight
    let bit = bit + 1
  end
  let qcode = qcodes[setting]
  let weight = 1
  let bit = 0
  while bit < 4
    let high = supply*(floor(qcode/weight) - 2*floor(qcode/(2*weight)))
    alter vqtrim$&bit dc = $&high
    let weight = 2*weight
    let bit = bit + 1
  end
  let high = supply*modes[setting]
  alter vap dc = $&high

  tran 0.2u 400u
  set run = $curplot
  let final = v(vout)[length(v(vout))-1]
  let error = abs(v(vout) - final)
  meas tran settle_s when error=2m cross=last
  setplot $results
  let settle[setting] = 1e6*{$run}.settle_s
  destroy $run
  let setting = setting + 1
end

let settle_code31_us = settle[0]
let settle_q15_ap_us = settle[1]
let settle_q0_ap_us = settle[2]
let settle_us = vecmax(settle)
echo "settle_code31_us = $&settle_code31_us"
echo "settle_q15_ap_us = $&settle_q15_ap_us"
echo "settle_q0_ap_us = $&settle_q0_ap_us"
echo "settle_us = $&settle_us"
.endc
.end
