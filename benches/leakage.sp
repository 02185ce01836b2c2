badvoltpad receive leakage with the pad at vpad_max
.include ../ip/badvoltpad.sp

.param pu_code=6 pd_code=8
.param pu0='pu_code-2*floor(pu_code/2)' pu1='floor(pu_code/2)-2*floor(pu_code/4)'
.param pu2='floor(pu_code/4)-2*floor(pu_code/8)' pu3='floor(pu_code/8)-2*floor(pu_code/16)'
.param pd0='pd_code-2*floor(pd_code/2)' pd1='floor(pd_code/2)-2*floor(pd_code/4)'
.param pd2='floor(pd_code/4)-2*floor(pd_code/8)' pd3='floor(pd_code/8)-2*floor(pd_code/16)'

vdd vdd 0 {vdd}

* RECEIVE MODE
vdout dout_src 0 0
rdout dout_src dout 1k
voe oe_src 0 0
roe oe_src oe 1k
vpu0 pu0_src 0 {pu0*vdd}
rpu0 pu0_src pu0 1k
vpu1 pu1_src 0 {pu1*vdd}
rpu1 pu1_src pu1 1k
vpu2 pu2_src 0 {pu2*vdd}
rpu2 pu2_src pu2 1k
vpu3 pu3_src 0 {pu3*vdd}
rpu3 pu3_src pu3 1k
vpd0 pd0_src 0 {pd0*vdd}
rpd0 pd0_src pd0 1k
vpd1 pd1_src 0 {pd1*vdd}
rpd1 pd1_src pd1 1k
vpd2 pd2_src 0 {pd2*vdd}
rpd2 pd2_src pd2 1k
vpd3 pd3_src 0 {pd3*vdd}
rpd3 pd3_src pd3 1k

xdut pad dout oe pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 din vdd 0 badvoltpad
cdin din 0 5f

* PAD HELD AT VPAD_MAX
* the pad rises over 1 us and is held, so the well and the gate-tracking nodes settle before the current is taken
vpad pad_src 0 pwl(0 0 1u {vpad_max})
vsense pad_src pad 0

.control
set num_threads=1
save i(vsense) v(pad)
tran 10n 40u 0 100n
meas tran pad_current_a avg i(vsense) from=30u to=40u
let pad_current_na = abs(pad_current_a)*1e9
print pad_current_na
.endc
.end
