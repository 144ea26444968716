tolquad lp output offset at code 31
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
vs3 s3 0 dc {vcm}

.control
* no transient operating point: a failed one stops the run
optran 1 1 1 0 10u 0
save v(vout) v(vin2) v(xdut.lp) v(xdut.z) v(xdut.vref2)
tran 1u 400u
let error = v(vout) - v(vin2)
meas tran offset_v avg error from=300u to=400u
let offset_mv = 1e3*offset_v
echo "offset_mv = $&offset_mv"

* the same offset split at the buffer and at the ota's o2 input
let buffer_error = v(vout) - v(xdut.lp)
let o2_error = v(xdut.z) - v(xdut.vref2)
meas tran buffer_v avg buffer_error from=300u to=400u
meas tran o2_v avg o2_error from=300u to=400u
let buffer_mv = 1e3*buffer_v
let o2_input_mv = 1e3*o2_v
echo "buffer_mv = $&buffer_mv"
echo "o2_input_mv = $&o2_input_mv"
.endc
.end
