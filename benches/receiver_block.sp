receiver block bench
.include ../ip/bvp_receiver.sp

xdut PADRX DIN VDD VSS bvp_receiver
vdd VDD 0 {vdd}
vss VSS 0 0
vsense PAD PADRX 0
cdin DIN 0 5f

* PAD AND LINE
cpad PAD 0 1p
rbond PAD BOND 0.5
lbond BOND FAR 2n
cfar FAR 0 10p

* SLOW SOURCE
* The pad crosses 0.5 to 1.0 V at 25 mV/us each way. A ramp four times slower moves the trips by about 2 mV.
* It then steps to vext with the trigger held, and finally to vpad_max for the leakage.
vslow SLOW 0 pwl(0 0 0.1u 0.5 20.1u 1.0 20.5u {vext} 21u {vext} 21.4u 1.0 41.4u 0.5 41.5u 0
+ 42u 0 42.001u {vext} 43u {vext} 43.001u 0 45.2u 0 45.201u {vpad_max})
rslow SLOW SLOWR 10
sslow SLOWR PAD SLOWON 0 bswitch
vslowon SLOWON 0 pwl(0 1 43.9u 1 43.901u 0 45.1u 0 45.101u 1)

* MODULE AT 20 MHZ
vmodule MODULE 0 pulse(0 {vext} 44u 1n 1n 24n 50n 18)
rmodule MODULE MODULER 50
smodule MODULER FAR MODULEON 0 bswitch
vmoduleon MODULEON 0 pwl(0 0 43.9u 0 43.901u 1 45.1u 1 45.101u 0)

* TRIGGER HOLD
* Holding the trigger output high turns the keeper off, so RXI shows what the blocker alone passes.
shold VDD xdut.TRIGGER HOLDON 0 bswitch
vholdon HOLDON 0 pwl(0 0 41.9u 0 41.901u 1 43.5u 1 43.501u 0)

.model bswitch sw vt=0.5 vh=0 ron=1 roff=1e13

.control
set num_threads=1
save v(PAD) v(DIN) v(VDD) v(xdut.RXI) i(vsense)
tran 1n 48u
let half = 0.5*v(VDD)[0]

* THRESHOLDS
meas tran threshold_rising_v find v(PAD) when v(DIN)=half rise=1
meas tran threshold_falling_v find v(PAD) when v(DIN)=half fall=1
let hysteresis_mv = 1000*(threshold_rising_v - threshold_falling_v)
print hysteresis_mv

* BLOCKER PASS LEVEL
* Read one 20 MHz half period after the step, and again after 1 us.
meas tran rxi_high_v find v(xdut.RXI) at=42.026u
meas tran rxi_settled_v find v(xdut.RXI) at=43u

* 20 MHZ DATA
* The 18 pulses give 36 edges. Delays run from the module source to DIN on the last pulse.
let above = v(DIN) gt half
let window = (time gt 43.9u) and (time lt 45.1u)
let count = length(above)
let step = abs(above[1,count-1] - above[0,count-2])*window[1,count-1]
let edge_errors = abs(floor(mean(step)*(count-1) + 0.5) - 36)
print edge_errors
meas tran din_rise_time when v(DIN)=half rise=19
meas tran din_fall_time when v(DIN)=half fall=19
let delay_rise_ns = 1e9*(din_rise_time - 44.8505u)
let delay_fall_ns = 1e9*(din_fall_time - 44.8755u)
print delay_rise_ns delay_fall_ns

* LEAKAGE
meas tran pad_current_a avg i(vsense) from=47u to=48u
let pad_current_na = pad_current_a*1e9
print pad_current_na
.endc
.end
