.subckt bvp_receiver PAD DIN VDD VSS

* BLOCKER
xblock PAD VDD RXI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L of 1 um passes about 1 V at 1.62 V and -40 C

* SCHMITT TRIGGER
* Both trips are the gate voltage of xinput at the load current, so they follow the NMOS and not VDD - |Vtp|.
xinput TRIGGER RXI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xswitch TRIGGER RXI LOAD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off once the keeper lifts RXI, long for low leakage
xbase LOAD VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the falling trip
xextra LOAD DIN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.6 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ added while DIN is low for hysteresis

* KEEPER
xkeep1 RXI TRIGGER KEEP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three long devices in series hold the keeper under 1 uA into a pad between the trips
xkeep2 KEEP1 TRIGGER KEEP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep3 KEEP2 TRIGGER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
xoutp DIN TRIGGER VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn DIN TRIGGER VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ESTIMATED WIRE LOADS
cwire_trigger TRIGGER VSS 4f
cwire_rxi RXI VSS 3f
cwire_keep1 KEEP1 VSS 3f
cwire_keep2 KEEP2 VSS 3f

.ends bvp_receiver
