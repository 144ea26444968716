dvcc loop gain bench

.param ib1_c31 = 0.130u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}

* inputs and held ports
vref vref 0 {0.62*vdd}
vy2 y2 0 {vdd/2}
vy1 y1 y2 0
vx x 0 {0.62*vdd}
vz z 0 {vdd/2}

iib1 vbias ib1 {ib1_c31}
iibd vbias ibd 0.5u

* the series source sits in front of the wf gate, so w keeps its real load
vbreak wf w dc 0 ac 1

xdvcc y1 y2 w wf x z vref ib1 ibd vdd vss dvcc

.save v(w) v(wf)

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
set noaskquit
ac dec 50 1k 100meg
let loop = -v(w) / v(wf)
let gain = mag(loop)
let k = 0
let kmax = length(gain) - 1
while k < kmax
  if gain[k] >= 1
    if gain[k + 1] < 1
      let kcross = k
    end
  end
  let k = k + 1
end
let f1 = frequency[kcross]
let f2 = frequency[kcross + 1]
let g1 = gain[kcross]
let g2 = gain[kcross + 1]
let fraction = ln(g1) / (ln(g1) - ln(g2))
let ugf = exp(ln(f1) + fraction * (ln(f2) - ln(f1)))
let ph = cph(loop) * 180 / pi
let ph1 = ph[kcross]
let ph2 = ph[kcross + 1]
let pm = 180 + ph1 + fraction * (ph2 - ph1)
let ugf_khz = real(ugf) / 1e3
let pm_deg = real(pm)
let dc_gain_db = db(gain[0])
echo "dda_ugf_khz = $&ugf_khz"
echo "dda_pm_deg = $&pm_deg"
echo "dda_dc_gain_db = $&dc_gain_db"
.endc

.end
