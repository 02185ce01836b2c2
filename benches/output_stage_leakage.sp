output stage receive leakage with the pad at vpad_max
.include ../ip/bvp_output_stage.sp

vdd vdd 0 {vdd}

* RECEIVE MODE
* every pull-up gate at VDD, every pull-down gate and TXEN at 0, each through its own source resistor
vpgate pgate_src 0 {vdd}
rpgate0 pgate_src pgate0 1k
rpgate1 pgate_src pgate1 1k
rpgate2 pgate_src pgate2 1k
rpgate3 pgate_src pgate3 1k
rpgate4 pgate_src pgate4 1k
vngate ngate_src 0 0
rngate0 ngate_src ngate0 1k
rngate1 ngate_src ngate1 1k
rngate2 ngate_src ngate2 1k
rngate3 ngate_src ngate3 1k
rngate4 ngate_src ngate4 1k
vtxen txen_src 0 0
rtxen txen_src txen 1k

xdut pad pgate0 pgate1 pgate2 pgate3 pgate4 ngate0 ngate1 ngate2 ngate3 ngate4 txen vdd 0 bvp_output_stage

* PAD HELD AT VPAD_MAX
* The pad rises over 1 us and is held, so nw and trk settle before the current is taken.
vpad pad_src 0 pwl(0 0 1u {vpad_max})
vsense pad_src pad 0

.control
set num_threads=1
save i(vsense) v(pad) v(xdut.nw) v(xdut.trk)
tran 10n 40u 0 100n
meas tran pad_current_a avg i(vsense) from=30u to=40u
meas tran nw_v avg v(xdut.nw) from=30u to=40u
meas tran trk_v avg v(xdut.trk) from=30u to=40u
let pad_current_na = pad_current_a*1e9
print pad_current_na
.endc
.end
