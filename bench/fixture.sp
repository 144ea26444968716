* test fixture of the filter benches
* the deck gives .param code, qcode and ap and the sources vs1, vs2 and vs3

* ramp=1 starts the supply from zero, in 10 us
.param ramp=0
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})

* ptat reference from the chip's bandgap
bref 0 iref i = 1u*(temper+273.15)/300.15
rref iref 0 100meg

* signals enter through the preamp's 1 kohm
rin1 s1 vin1 1k
rin2 s2 vin2 1k
rin3 s3 vin3 1k

* static trim pins
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vqtrim0 qtrim0 0 {vdd*(floor(qcode/1)-2*floor(qcode/2))}
vqtrim1 qtrim1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vqtrim2 qtrim2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vqtrim3 qtrim3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vap ap 0 {vdd*ap}

* adc sampling load, 5 pf
xload1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
