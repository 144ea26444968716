tolquad start-up at both ends of each trim and both input conditions
.param code=31
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad
.param ramp=1

* hold at 0: the inputs rise with the supply, as in the startup bench.
* hold at 1: they sit at the final common mode from t = 0, from a preamp that is up first
vhold hold 0 dc 0
bs1 s1 0 v = {vcm}*v(hold) + v(vdd)/2*(1 - v(hold))
bs2 s2 0 v = {vcm}*v(hold) + v(vdd)/2*(1 - v(hold))
bs3 s3 0 v = {vcm}*v(hold) + v(vdd)/2*(1 - v(hold))

.control
* no transient fallback, as in the startup bench
optran 1 1 1 0 10u 0
save v(vout)
setplot new
set results = $curplot
let level = @vsupply[pwl]
let supply = level[3]

* the window is longer than the startup bench's, since the held inputs settle later. it is printed
* because the table refuses a reading in its second half, where too little record follows to show a level
echo "window_us = 600"

foreach hold 0 1
  alter vhold dc = $hold
  if $hold = 0
    set condition = rising
  else
    set condition = held
  end
  foreach code 0 31
    let weight = 1
    let bit = 0
    while bit < 6
      let high = supply*(floor($code/weight) - 2*floor($code/(2*weight)))
      alter vtrim$&bit dc = $&high
      let weight = 2*weight
      let bit = bit + 1
    end
    foreach qcode 0 15
      let weight = 1
      let bit = 0
      while bit < 4
        let high = supply*(floor($qcode/weight) - 2*floor($qcode/(2*weight)))
        alter vqtrim$&bit dc = $&high
        let weight = 2*weight
        let bit = bit + 1
      end
      foreach ap 0 1
        if $ap = 0
          set mode = low
        else
          set mode = high
        end
        let high = supply*$ap
        alter vap dc = $&high

        tran 0.2u 600u
        set run = $curplot
        let final = v(vout)[length(v(vout))-1]
        let error = abs(v(vout) - final)
        meas tran settle_s when error=2m cross=last
        let settle_us = 1e6*settle_s
        echo "{$condition}_f{$code}_q{$qcode}_ap{$mode}_us = $&settle_us"
        setplot $results
        destroy $run
      end
    end
  end
end
.endc
.end
