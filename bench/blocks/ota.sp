ota block bench
.param ib=0.52u
.param apx=0

vdd vdd 0 {vdd}
vinn inn 0 {vdd/2}
vap ap 0 {vdd*apx}
vinp inp 0 dc {vdd/2} ac 1
vo1 o1 0 {vdd/2}
vo2 o2 0 {vdd/2}
iib2 0 ib2 {ib}
xdut inp inn o1 o2 ib2 ap vdd 0 ota
bthermal thermal 0 v=8.617333e-5*(temper+273.15)

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
save i(vo1) i(vo2) i(vdd) v(thermal)

foreach code 0 31 63
  let current = 0.52e-6*(91+$code)/122
  set current = $&current
  alterparam ib = $current
  reset
  op
  let supply = -i(vdd)*1e6
  set out1 = $&i(vo1)
  set out2 = $&i(vo2)
  set supply = $&supply
  set ut = $&v(thermal)
  ac lin 3 1 61.24k
  let g2 = -i(vo2)
  let g1 = -i(vo1)
  let gm = real(g2[0])
  let gm_us = gm*1e6
  echo "gm_us_c$code = $&gm_us"
  if $code = 31
    let ratio = real(g1[0])/gm
    let phase2 = cph(g2)*180/pi
    let phase1 = cph(g1)*180/pi
    let lag2 = phase2[0] - phase2[2]
    let lag1 = phase1[0] - phase1[2]
    let n = $current/(2*$ut*gm)
    let offset2 = -$out2/gm*1e3
    let offset12 = ($out2 - $out1)/gm*1e3
    echo "o1_over_o2 = $&ratio"
    echo "o2_phase_deg = $&lag2"
    echo "o1_phase_deg = $&lag1"
    echo "idd_ua = $supply"
    echo "n_implied = $&n"
    echo "offset_o2_mv = $&offset2"
    echo "offset_o1_o2_mv = $&offset12"
    alter vinp ac=0
    alter vo2 ac=1
    ac lin 1 1 1
    let rout = -1/real(i(vo2))/1e6
    echo "rout_mohm = $&rout"
    alter vo2 ac=0
    alter vinp ac=1
    * all-pass: ap high turns off the switched half unit of o1, which should leave 0.656 of o2
    alterparam apx=1
    reset
    op
    set out1ap = $&i(vo1)
    ac lin 3 1 61.24k
    let g2ap = -i(vo2)
    let g1ap = -i(vo1)
    let ratio_ap = real(g1ap[0])/real(g2ap[0])
    let offset12_ap = ($out2 - $out1ap)/real(g2ap[0])*1e3
    echo "o1_over_o2_ap = $&ratio_ap"
    echo "offset_o1_o2_ap_mv = $&offset12_ap"
    alterparam apx=0
    reset
  end
end
.endc

.end
