badvoltpad idle supply current in receive and transmit
.include ../ip/badvoltpad.sp

.param pu_code=6 pd_code=8
.param pu0='pu_code-2*floor(pu_code/2)' pu1='floor(pu_code/2)-2*floor(pu_code/4)'
.param pu2='floor(pu_code/4)-2*floor(pu_code/8)' pu3='floor(pu_code/8)-2*floor(pu_code/16)'
.param pd0='pd_code-2*floor(pd_code/2)' pd1='floor(pd_code/2)-2*floor(pd_code/4)'
.param pd2='floor(pd_code/4)-2*floor(pd_code/8)' pd3='floor(pd_code/8)-2*floor(pd_code/16)'

vdd vdd 0 {vdd}

* LOGIC INPUTS
* receive until 10.2 us, then transmit with DOUT high, and DOUT low from 15 us
vdout dout_src 0 pwl(0 {vdd} 15u {vdd} 15.0001u 0)
rdout dout_src dout 1k
voe oe_src 0 pwl(0 0 10.2u 0 10.2001u {vdd})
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

* PAD LOAD
cesd pad 0 1p
rbond pad line 0.5
lbond line far 2n
cfar far 0 10p

* FRONT-END MODULE
* holds the line low, then at vext from 5 us, then low again and lets go of it before OE rises
vmodule module_src 0 pwl(0 0 5u 0 5.001u {vext} 10u {vext} 10.001u 0)
rmodule module_src module_out 50
vmodule_on module_ctl 0 pwl(0 1 10.1u 1 10.1001u 0)
smodule module_out far module_ctl 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=0.05 roff=1e12

* Gear integration, because trapezoidal steps ring on nodes that only junctions load
.options method=gear

.control
set num_threads=1
save v(pad) v(din) i(vdd)
tran 1n 20u 0 20n

* SETTLED CURRENTS
* Each case is averaged over its last microsecond, and the change from the microsecond before is
* printed beside it so that a case still settling shows.
meas tran receive_low_a avg i(vdd) from=4u to=5u
meas tran receive_low_early_a avg i(vdd) from=3u to=4u
meas tran receive_high_a avg i(vdd) from=9u to=10u
meas tran receive_high_early_a avg i(vdd) from=8u to=9u
meas tran transmit_high_a avg i(vdd) from=14u to=15u
meas tran transmit_high_early_a avg i(vdd) from=13u to=14u
meas tran transmit_low_a avg i(vdd) from=19u to=20u
meas tran transmit_low_early_a avg i(vdd) from=18u to=19u
let idle_receive_low_ua = abs(receive_low_a)*1e6
let idle_receive_high_ua = abs(receive_high_a)*1e6
let idle_transmit_high_ua = abs(transmit_high_a)*1e6
let idle_transmit_low_ua = abs(transmit_low_a)*1e6
print idle_receive_low_ua idle_receive_high_ua idle_transmit_high_ua idle_transmit_low_ua

let receive_drift = abs(receive_low_a - receive_low_early_a) + abs(receive_high_a - receive_high_early_a)
let transmit_drift = abs(transmit_high_a - transmit_high_early_a) + abs(transmit_low_a - transmit_low_early_a)
let idle_drift_ua = 1e6*(receive_drift + transmit_drift)
print idle_drift_ua

* WORST CASE
let receive_worst = 0.5*(idle_receive_low_ua + idle_receive_high_ua + abs(idle_receive_low_ua - idle_receive_high_ua))
let transmit_worst = 0.5*(idle_transmit_high_ua + idle_transmit_low_ua + abs(idle_transmit_high_ua - idle_transmit_low_ua))
let idle_current_ua = 0.5*(receive_worst + transmit_worst + abs(receive_worst - transmit_worst))
print idle_current_ua
.endc
.end
