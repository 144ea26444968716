bias block bench

vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
b1 0 iref i = 1u*(temper+273.15)/300.15
rref iref 0 100meg

* trim code
vcode code 0 31
btrim0 trim0 0 v = v(vdd)*(floor(v(code)/1+1e-3) - 2*floor(v(code)/2+1e-3))
btrim1 trim1 0 v = v(vdd)*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
btrim2 trim2 0 v = v(vdd)*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
btrim3 trim3 0 v = v(vdd)*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
btrim4 trim4 0 v = v(vdd)*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
btrim5 trim5 0 v = v(vdd)*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))

* q code, 8 the middle
vqcode qcode 0 8
bqtrim0 qtrim0 0 v = v(vdd)*(floor(v(qcode)/1+1e-3) - 2*floor(v(qcode)/2+1e-3))
bqtrim1 qtrim1 0 v = v(vdd)*(floor(v(qcode)/2+1e-3) - 2*floor(v(qcode)/4+1e-3))
bqtrim2 qtrim2 0 v = v(vdd)*(floor(v(qcode)/4+1e-3) - 2*floor(v(qcode)/8+1e-3))
bqtrim3 qtrim3 0 v = v(vdd)*(floor(v(qcode)/8+1e-3) - 2*floor(v(qcode)/16+1e-3))

* loads at about a consumer's diode voltage
vib1 ib1 0 0.5
vib2 ib2 0 0.5
vibd ibd 0 0.5
vibuf ibuf 0 0.5
ivref 0 vref dc 0 ac 0

xdut iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ib1 ibd ib2 ibuf vref vref2 vdd 0 bias

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0

* code sweep
dc vcode 0 63 1
let ib1 = i(vib1)
let c0 = ib1[0]*1e6
let c31 = ib1[31]*1e6
let c63 = ib1[63]*1e6
let step = (ib1[1,63] - ib1[0,62])/ib1[0,62]*100
let stepmax = vecmax(step)
let stepmin = vecmin(step)
let ratio = i(vib2)[31]/ib1[31]
let ibd = i(vibd)[31]*1e6
let ibuf = i(vibuf)[31]*1e6
let vref = v(vref)[31]
let vref2 = v(vref2)[31]
let outputs = i(vib1)[31] + i(vib2)[31] + i(vibd)[31] + i(vibuf)[31]
let total = -i(vdd)[31]*1e6
let internal = total - outputs*1e6
echo "ib1_ua_c0 = $&c0"
echo "ib1_ua_c31 = $&c31"
echo "ib1_ua_c63 = $&c63"
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
echo "ib2_over_ib1 = $&ratio"
echo "ibd_ua = $&ibd"
echo "ibuf_ua = $&ibuf"
echo "vref_v = $&vref"
echo "vref2_v = $&vref2"
echo "idd_ua = $&internal"
echo "idd_total_ua = $&total"
set target = $&vref2
let nominal1 = i(vib1)[31]
let nominal2 = i(vib2)[31]
let nominald = i(vibd)[31]
let nominalbuf = i(vibuf)[31]
set nominal1 = $&nominal1
set nominal2 = $&nominal2
set nominald = $&nominald
set nominalbuf = $&nominalbuf

* q code sweep at code 31: ib1 as (a + q), ib2 as 1/(b + q). the product moves by about 2.7%
* over the codes by design: b > a holds the filter's f0 (spice/bias.py), which the qsweep bench reads
alter vcode dc = 31
dc vqcode 0 15 1
let qib1 = i(vib1)
let qib2 = i(vib2)
let ib1_q0 = qib1[0]*1e6
let ib1_q8 = qib1[8]*1e6
let ib1_q15 = qib1[15]*1e6
let ib2_q0 = qib2[0]*1e6
let ib2_q8 = qib2[8]*1e6
let ib2_q15 = qib2[15]*1e6
let product = qib1*qib2/(qib1[8]*qib2[8])
let product_spread_pct = (vecmax(product) - vecmin(product))*100
* the ratio's square root is the q that the currents ask for, steps as a share of code 8's
let ratio = sqrt(qib1/qib2)
let qstep = (ratio[1,15] - ratio[0,14])/ratio[8]*100
let ratio_step_max_pct = vecmax(qstep)
let ratio_step_min_pct = vecmin(qstep)
let ratio_q0 = ratio[0]/ratio[8]
let ratio_q15 = ratio[15]/ratio[8]
echo "ib1_ua_q0 = $&ib1_q0"
echo "ib1_ua_q8 = $&ib1_q8"
echo "ib1_ua_q15 = $&ib1_q15"
echo "ib2_ua_q0 = $&ib2_q0"
echo "ib2_ua_q8 = $&ib2_q8"
echo "ib2_ua_q15 = $&ib2_q15"
echo "product_spread_pct = $&product_spread_pct"
echo "ratio_step_max_pct = $&ratio_step_max_pct"
echo "ratio_step_min_pct = $&ratio_step_min_pct"
echo "ratio_q0 = $&ratio_q0"
echo "ratio_q15 = $&ratio_q15"
alter vqcode dc = 8

* vref2 noise at code 31
noise v(vref2) vdd dec 20 1 200k
* the integrated noise is the current plot (its number follows the dc sweeps before it)
let noise = onoise_total*1e6
echo "vref2_noise_uv = $&noise"

* vref output resistance
alter vdd ac = 0
alter ivref ac = 1
ac lin 3 10 61.24k
print frequency
let rlow = mag(v(vref)[0])/1e3
let rf0 = mag(v(vref)[2])/1e3
echo "vref_rout_kohm = $&rlow"
echo "vref_rout_f0_kohm = $&rf0"

* vref2 settling from the supply ramp
tran 0.1u 100u
let settle = $target - 2e-3
meas tran tsettle when v(vref2) = $&settle rise = 1
let settle_us = tsettle*1e6
echo "vref2_settle_us = $&settle_us"

* supply sensitivity at code 31
alter vdd dc = 1.62
op
let low1 = i(vib1)
let low2 = i(vib2)
let lowd = i(vibd)
let lowbuf = i(vibuf)
set low1 = $&low1
set low2 = $&low2
set lowd = $&lowd
set lowbuf = $&lowbuf
alter vdd dc = 1.98
op
let ib1_supply = (i(vib1) - $low1)/$nominal1*100
let ib2_supply = (i(vib2) - $low2)/$nominal2*100
let ibd_supply = (i(vibd) - $lowd)/$nominald*100
let ibuf_supply = (i(vibuf) - $lowbuf)/$nominalbuf*100
let ratio_supply = (i(vib2)/i(vib1) - $low2/$low1)*$nominal1/$nominal2*100
let ib1_low = $low1*1e6
let ib1_high = i(vib1)*1e6
echo "ib1_ua_1v62 = $&ib1_low"
echo "ib1_ua_1v98 = $&ib1_high"
echo "ib1_supply_pct = $&ib1_supply"
echo "ib2_supply_pct = $&ib2_supply"
echo "ibd_supply_pct = $&ibd_supply"
echo "ibuf_supply_pct = $&ibuf_supply"
echo "ratio_supply_pct = $&ratio_supply"
.endc

.end
