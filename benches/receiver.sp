badvoltpad receiver thresholds at the pad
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

* PAD AND LINE
cesd pad 0 1p
rbond pad line 0.5
lbond line far 2n
cfar far 0 10p

* SLOW SOURCE
* The pad crosses 0.5 to 1.0 V at 25 mV/us each way, slow enough that the trips move by about 2 mV
* for a ramp four times slower. It then steps to vext with the trigger output held.
vslow slow_src 0 pwl(0 0 0.1u 0.5 20.1u 1.0 20.5u {vext} 21u {vext} 21.4u 1.0 41.4u 0.5 41.5u 0
+ 42u 0 42.001u {vext} 43u {vext} 43.001u 0)
rslow slow_src slow_out 10
sslow slow_out pad slow_on 0 bench_switch
vslow_on slow_on 0 pwl(0 1 43.9u 1 43.901u 0)

* MODULE AT 20 MHZ
vmodule module_src 0 pulse(0 {vext} 44u 1n 1n 24n 50n 18)
rmodule module_src module_out 50
smodule module_out far module_on 0 bench_switch
vmodule_on module_on 0 pwl(0 0 43.9u 0 43.901u 1)

* TRIGGER HOLD
* A bench switch holds the trigger output high from 41.9 to 43.5 us. That turns the keeper off,
* so RXI shows what the blocker alone passes, with the cell's own mismatch draw.
shold vdd xdut.xreceiver.trigger hold_on 0 bench_switch
vhold_on hold_on 0 pwl(0 0 41.9u 0 41.901u 1 43.5u 1 43.501u 0)

.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e13

.control
set num_threads=1
save v(pad) v(din) v(vdd) v(xdut.xreceiver.rxi)
tran 1n 45.1u
let half = 0.5*v(vdd)[0]

* THRESHOLDS
meas tran threshold_rising_v find v(pad) when v(din)=half rise=1
meas tran threshold_falling_v find v(pad) when v(din)=half fall=1
let hysteresis_mv = 1000*(threshold_rising_v - threshold_falling_v)
print hysteresis_mv

* BLOCKER PASS LEVEL
* read one 20 MHz half period after the step
meas tran rxi_high_v find v(xdut.xreceiver.rxi) at=42.026u
let rxi_margin_mv = 1000*(rxi_high_v - threshold_rising_v)
print rxi_margin_mv

* 20 MHZ DATA
* 18 pulses give 36 edges at DIN
let above = v(din) gt half
let window = (time gt 43.9u) and (time lt 45.1u)
let count = length(above)
let step = abs(above[1,count-1] - above[0,count-2])*window[1,count-1]
let edge_errors = abs(floor(mean(step)*(count-1) + 0.5) - 36)
print edge_errors
.endc
.end
