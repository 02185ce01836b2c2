pre-driver block bench
.include ../ip/bvp_predriver.sp

.param pu0=1 pu1=1 pu2=1 pu3=1 pd0=1 pd1=1 pd2=1 pd3=1

xdut DOUT OE PU_CODE0 PU_CODE1 PU_CODE2 PU_CODE3 PD_CODE0 PD_CODE1 PD_CODE2 PD_CODE3
+ PGATE0 PGATE1 PGATE2 PGATE3 PGATE4 NGATE0 NGATE1 NGATE2 NGATE3 NGATE4 TXEN VDD VSS bvp_predriver

vsupply VDD 0 {vdd}
vss VSS 0 0

* INPUTS
* OE low for two DOUT edges, then a 20 MHz transmit pattern, then OE low again with DOUT high
vdout DOUTSRC 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 160n 0 160.1n {vdd})
rdout DOUTSRC DOUT 1k
voe OESRC 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0)
roe OESRC OE 1k

* CODES
vpu0 PUSRC0 0 {pu0*vdd}
vpu1 PUSRC1 0 {pu1*vdd}
vpu2 PUSRC2 0 {pu2*vdd}
vpu3 PUSRC3 0 {pu3*vdd}
vpd0 PDSRC0 0 {pd0*vdd}
vpd1 PDSRC1 0 {pd1*vdd}
vpd2 PDSRC2 0 {pd2*vdd}
vpd3 PDSRC3 0 {pd3*vdd}
rpu0 PUSRC0 PU_CODE0 1k
rpu1 PUSRC1 PU_CODE1 1k
rpu2 PUSRC2 PU_CODE2 1k
rpu3 PUSRC3 PU_CODE3 1k
rpd0 PDSRC0 PD_CODE0 1k
rpd1 PDSRC1 PD_CODE1 1k
rpd2 PDSRC2 PD_CODE2 1k
rpd3 PDSRC3 PD_CODE3 1k

* OUTPUT STAGE LOADS
* lower-device gate capacitance of each leg plus 12 fF of wire
cpg0 PGATE0 0 150f
cpg1 PGATE1 0 20f
cpg2 PGATE2 0 35f
cpg3 PGATE3 0 65f
cpg4 PGATE4 0 130f
cng0 NGATE0 0 70f
cng1 NGATE1 0 10f
cng2 NGATE2 0 15f
cng3 NGATE3 0 25f
cng4 NGATE4 0 45f
* gate-tracking pull-down logic and detector load
ctxen TXEN 0 30f

.control
set num_threads=1
save v(DOUT) v(DOUTSRC) v(OE) v(OESRC) v(VDD) v(TXEN) i(vsupply)
+ v(PGATE0) v(PGATE1) v(PGATE2) v(PGATE3) v(PGATE4)
+ v(NGATE0) v(NGATE1) v(NGATE2) v(NGATE3) v(NGATE4)

* LOGIC CHECK
* Codes 0 and PU 5 / PD 10 first, so that the last run (code 15) is left for the
* timing and power measurements. Each leg gate is sampled with OE low, and with OE
* high and DOUT at each level, against the gate that the codes select.
compose pu_codes values 0 5 15
compose pd_codes values 0 10 15
compose t_check values 9n 19n 34n 59n 179n
compose oe_check values 0 0 1 1 0
compose dout_check values 0 1 1 0 1
let logic_errors = 0
let run = 0
while run < 3
  let pu_code = pu_codes[run]
  let pd_code = pd_codes[run]
  let bit = 0
  while bit < 4
    let pu_bit = floor(pu_code/2^bit) - 2*floor(pu_code/2^(bit+1))
    let pd_bit = floor(pd_code/2^bit) - 2*floor(pd_code/2^(bit+1))
    alterparam pu$&bit = $&pu_bit
    alterparam pd$&bit = $&pd_bit
    let bit = bit + 1
  end
  reset
  if run < 2
    tran 50p 180n
  else
    tran 10p 180n
  end

  meas tran supply_v find v(VDD) at=1n > /dev/null
  let lo = 0.1*supply_v
  let hi = 0.9*supply_v
  let errors = 0
  let sample = 0
  while sample < 5
    let t = t_check[sample]
    let leg = 0
    while leg < 5
      let pu_on = 1
      let pd_on = 1
      if leg > 0
        let pu_on = floor(pu_code/2^(leg-1)) - 2*floor(pu_code/2^leg)
        let pd_on = floor(pd_code/2^(leg-1)) - 2*floor(pd_code/2^leg)
      end
      let p_low = oe_check[sample]*dout_check[sample]*pu_on
      let n_high = oe_check[sample]*(1 - dout_check[sample])*pd_on
      meas tran level_p find v(PGATE$&leg) at=$&t > /dev/null
      meas tran level_n find v(NGATE$&leg) at=$&t > /dev/null
      let errors = errors + p_low*(level_p gt lo) + (1 - p_low)*(level_p lt hi)
      let errors = errors + n_high*(level_n lt hi) + (1 - n_high)*(level_n gt lo)
      let leg = leg + 1
    end
    let sample = sample + 1
  end
  echo "logic errors at codes PU $&pu_code PD $&pd_code: $&errors"
  let logic_errors = logic_errors + errors
  let run = run + 1
end
print logic_errors

* DELAY AT CODE 15
let half = supply_v/2
let pon = supply_v - 0.3
meas tran rise_pgate0 trig v(DOUT) val=half td=55n rise=1 targ v(PGATE0) val=half td=55n fall=1 > /dev/null
meas tran rise_pgate4 trig v(DOUT) val=half td=55n rise=1 targ v(PGATE4) val=half td=55n fall=1 > /dev/null
meas tran rise_ngate0 trig v(DOUT) val=half td=55n rise=1 targ v(NGATE0) val=half td=55n fall=1 > /dev/null
meas tran rise_ngate4 trig v(DOUT) val=half td=55n rise=1 targ v(NGATE4) val=half td=55n fall=1 > /dev/null
meas tran fall_ngate0 trig v(DOUT) val=half td=80n fall=1 targ v(NGATE0) val=half td=80n rise=1 > /dev/null
meas tran fall_ngate4 trig v(DOUT) val=half td=80n fall=1 targ v(NGATE4) val=half td=80n rise=1 > /dev/null
meas tran fall_pgate0 trig v(DOUT) val=half td=80n fall=1 targ v(PGATE0) val=half td=80n rise=1 > /dev/null
meas tran fall_pgate4 trig v(DOUT) val=half td=80n fall=1 targ v(PGATE4) val=half td=80n rise=1 > /dev/null
let delay_rise_pgate0_ns = rise_pgate0*1e9
let delay_rise_pgate4_ns = rise_pgate4*1e9
let delay_rise_ngate0_ns = rise_ngate0*1e9
let delay_rise_ngate4_ns = rise_ngate4*1e9
let delay_fall_ngate0_ns = fall_ngate0*1e9
let delay_fall_ngate4_ns = fall_ngate4*1e9
let delay_fall_pgate0_ns = fall_pgate0*1e9
let delay_fall_pgate4_ns = fall_pgate4*1e9
print delay_rise_pgate0_ns delay_rise_pgate4_ns delay_fall_ngate0_ns delay_fall_ngate4_ns
print delay_rise_ngate0_ns delay_rise_ngate4_ns delay_fall_pgate0_ns delay_fall_pgate4_ns

* EDGES AT CODE 15
let lo = 0.1*supply_v
let hi = 0.9*supply_v
meas tran pgate0_fall trig v(PGATE0) val=hi td=55n fall=1 targ v(PGATE0) val=lo td=55n fall=1 > /dev/null
meas tran pgate0_rise trig v(PGATE0) val=lo td=80n rise=1 targ v(PGATE0) val=hi td=80n rise=1 > /dev/null
meas tran pgate4_fall trig v(PGATE4) val=hi td=55n fall=1 targ v(PGATE4) val=lo td=55n fall=1 > /dev/null
meas tran pgate4_rise trig v(PGATE4) val=lo td=80n rise=1 targ v(PGATE4) val=hi td=80n rise=1 > /dev/null
meas tran ngate0_fall trig v(NGATE0) val=hi td=55n fall=1 targ v(NGATE0) val=lo td=55n fall=1 > /dev/null
meas tran ngate0_rise trig v(NGATE0) val=lo td=80n rise=1 targ v(NGATE0) val=hi td=80n rise=1 > /dev/null
meas tran ngate4_fall trig v(NGATE4) val=hi td=55n fall=1 targ v(NGATE4) val=lo td=55n fall=1 > /dev/null
meas tran ngate4_rise trig v(NGATE4) val=lo td=80n rise=1 targ v(NGATE4) val=hi td=80n rise=1 > /dev/null
let edge_pgate0_fall_ps = pgate0_fall*1e12
let edge_pgate0_rise_ps = pgate0_rise*1e12
let edge_pgate4_fall_ps = pgate4_fall*1e12
let edge_pgate4_rise_ps = pgate4_rise*1e12
let edge_ngate0_fall_ps = ngate0_fall*1e12
let edge_ngate0_rise_ps = ngate0_rise*1e12
let edge_ngate4_fall_ps = ngate4_fall*1e12
let edge_ngate4_rise_ps = ngate4_rise*1e12
print edge_pgate0_fall_ps edge_pgate0_rise_ps edge_pgate4_fall_ps edge_pgate4_rise_ps
print edge_ngate0_fall_ps edge_ngate0_rise_ps edge_ngate4_fall_ps edge_ngate4_rise_ps

* BREAK BEFORE MAKE AT CODE 15
* A leg counts as on once its gate is 0.3 V past the rail it leaves. The gap is the
* first leg of the side turning on less the last leg of the other side turning off.
* A failed meas keeps the old value, so each crossing is preset to a time that makes
* the gap fail loudly if that leg never switches.
let first_on = 1
let last_off = 0
let first_on_base = 0
let last_off_base = 0
let leg = 0
while leg < 5
  let t_on = 0
  let t_off = 1
  meas tran t_on find time when v(PGATE$&leg)=pon td=55n fall=1 > /dev/null
  meas tran t_off find time when v(NGATE$&leg)=0.3 td=55n fall=1 > /dev/null
  let first_on = (first_on + t_on - abs(first_on - t_on))/2
  let last_off = (last_off + t_off + abs(last_off - t_off))/2
  if leg = 0
    let first_on_base = t_on
    let last_off_base = t_off
  end
  let leg = leg + 1
end
let gap_rise_ps = (first_on - last_off)*1e12
let gap_rise_base_ps = (first_on_base - last_off_base)*1e12

let first_on = 1
let last_off = 0
let leg = 0
while leg < 5
  let t_on = 0
  let t_off = 1
  meas tran t_on find time when v(NGATE$&leg)=0.3 td=80n rise=1 > /dev/null
  meas tran t_off find time when v(PGATE$&leg)=pon td=80n rise=1 > /dev/null
  let first_on = (first_on + t_on - abs(first_on - t_on))/2
  let last_off = (last_off + t_off + abs(last_off - t_off))/2
  if leg = 0
    let first_on_base = t_on
    let last_off_base = t_off
  end
  let leg = leg + 1
end
let gap_fall_ps = (first_on - last_off)*1e12
let gap_fall_base_ps = (first_on_base - last_off_base)*1e12
print gap_rise_ps gap_fall_ps gap_rise_base_ps gap_fall_base_ps

* TXEN
meas tran txen_rise trig v(OE) val=half rise=1 targ v(TXEN) val=half rise=1 > /dev/null
meas tran txen_fall trig v(OE) val=half fall=1 targ v(TXEN) val=half fall=1 > /dev/null
let delay_txen_rise_ns = txen_rise*1e9
let delay_txen_fall_ns = txen_fall*1e9
print delay_txen_rise_ns delay_txen_fall_ns

* INPUT LOAD
let i_dout = (v(DOUTSRC) - v(DOUT))/1k
let i_oe = (v(OESRC) - v(OE))/1k
meas tran q_dout integ i_dout from=59.9n to=62n > /dev/null
meas tran q_oe integ i_oe from=19.9n to=22n > /dev/null
let input_dout_ff = q_dout/supply_v*1e15
let input_oe_ff = q_oe/supply_v*1e15
print input_dout_ff input_oe_ff

* POWER AT CODE 15
* two whole periods of the 20 MHz pattern
meas tran supply_a avg i(vsupply) from=55n to=155n > /dev/null
let supply_mw = -supply_a*supply_v*1e3
print supply_mw

.endc
.end
