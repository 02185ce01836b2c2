.subckt badvoltpad PAD DOUT OE PU_CODE0 PU_CODE1 PU_CODE2 PU_CODE3 PD_CODE0 PD_CODE1 PD_CODE2 PD_CODE3 DIN VDD VSS

* PRE-DRIVER
xpredriver DOUT OE PU_CODE0 PU_CODE1 PU_CODE2 PU_CODE3 PD_CODE0 PD_CODE1 PD_CODE2 PD_CODE3
+ PGATE0 PGATE1 PGATE2 PGATE3 PGATE4 NGATE0 NGATE1 NGATE2 NGATE3 NGATE4 TXEN VDD VSS bvp_predriver

* OUTPUT STAGE
xoutput PAD PGATE0 PGATE1 PGATE2 PGATE3 PGATE4 NGATE0 NGATE1 NGATE2 NGATE3 NGATE4 TXEN VDD VSS bvp_output_stage

* RECEIVER
xreceiver PAD DIN VDD VSS bvp_receiver

* ESTIMATED WIRE LOADS
* leg gates run about 60 um from the pre-driver to the output stage on metal 2
cwire_pg0 PGATE0 VSS 12f
cwire_pg1 PGATE1 VSS 12f
cwire_pg2 PGATE2 VSS 12f
cwire_pg3 PGATE3 VSS 12f
cwire_pg4 PGATE4 VSS 12f
cwire_ng0 NGATE0 VSS 12f
cwire_ng1 NGATE1 VSS 12f
cwire_ng2 NGATE2 VSS 12f
cwire_ng3 NGATE3 VSS 12f
cwire_ng4 NGATE4 VSS 12f
cwire_txen TXEN VSS 10f
* pad strap from the output stage to the receiver and the pad opening
cwire_pad PAD VSS 60f
cwire_din DIN VSS 5f

.ends badvoltpad
