tolquad x loop saturation at code 63
.param code=63
.param qcode=8
.param ap=0
.param vcm={vdd/2}
.include spice/dvcccta.spice
.include spice/tolquad.spice
.include bench/fixture.sp

xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad

vs1 s1 0 dc {vcm}
vs2 s2 0 dc {vcm}
vs3 s3 0 dc {vcm}

* temper is no vector inside .control, so the thermal voltage comes from a node
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
op
let ut4 = 4*v(thermal)

* drain to source of every loop device, its diodes and the ib1 copies that feed it, from
* net names only, since the drawn core renumbers its devices.
* the extracted core is flat and names the dvcc's nets xdvcc_a and so on, where the
* schematic has xdvcc.a; ngspice cannot probe either name quietly when it is missing,
* so this bench reads the extracted core and does not run with --schematic
let margin = v(vdd) - v(xdut.xcore.xdvcc_a) - ut4
let worst = margin
let margin = v(vdd) - v(xdut.xcore.xdvcc_n1) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_a) - v(xdut.xcore.xdvcc_n1) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_n1) - v(xdut.xcore.w) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_zdrain) - v(xdut.xcore.xdvcc_n2) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_n2) - v(xdut.vref) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.w) - v(xdut.xcore.xdvcc_d1) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_d1) - v(xdut.xcore.xdvcc_b) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.vref) - v(xdut.xcore.xdvcc_p2) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_p2) - v(xdut.xcore.xdvcc_zsink) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_d1) - v(xdut.xcore.xdvcc_sinkbase) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_sinkbase) - ut4
if margin < worst
  let worst = margin
end
let margin = v(xdut.xcore.xdvcc_b) - ut4
if margin < worst
  let worst = margin
end

let sat_margin_mv = 1e3*worst
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
