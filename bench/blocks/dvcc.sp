dvcc block bench

.param ib1_c31 = 0.130u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}

* inputs and held ports
vref vref 0 {0.62*vdd}
vy2 y2 0 {vdd/2}
vy1 y1 y2 dc 0 ac 1
vx x 0 {0.62*vdd}
vz z 0 {vdd/2}
btemp kelvin 0 v = temper + 273.15

* bias currents come from their own supply so idd is the block alone
iib1 vbias ib1 {ib1_c31}
iibd vbias ibd 0.5u

xdvcc y1 y2 w w x z vref ib1 ibd vdd vss dvcc

.save i(vdd) i(vz) v(w) v(kelvin) @m.xdvcc.xmn2.msky130_fd_pr__nfet_01v8[id]

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
set noaskquit
let codes = vector(3)
let codes[1] = 31
let codes[2] = 63
let step = 5m
let n = 0
while n < 3
  let code = codes[n]
  let ib1 = 0.130u * (91 + code) / 122
  alter iib1 dc = $&ib1
  dc vy1 -$&step $&step $&step
  let iq = @m.xdvcc.xmn2.msky130_fd_pr__nfet_01v8[id][1] / ib1
  let idd = -i(vdd)[1] * 1e6
  let gx = (i(vz)[2] - i(vz)[0]) / (2 * step) * 1e6
  let c = code
  echo "iq_over_ib1_c$&c = $&iq"
  echo "gx_us_c$&c = $&gx"
  let nfactor = 2 * ib1 / (gx * 1e-6 * 1.380649e-23 * v(kelvin)[1] / 1.602177e-19)
  echo "n_c$&c = $&nfactor"
  if code = 31
    let vos = -i(vz)[1] / (gx * 1e-6) * 1e3
    echo "idd_ua = $&idd"
    echo "z_offset_mv = $&vos"
  end
  let n = n + 1
end

let ib1 = 0.130u
alter iib1 dc = $&ib1
alter vy1 dc = 0
ac lin 1 61.24k 61.24k
let gxph = cph(i(vz)) * 180 / pi
let gxmag = abs(i(vz)) * 1e6
echo "gx_phase_deg = $&gxph"
echo "gx_ac_us = $&gxmag"
.endc

.end
