pad-facing pair in a switched well for the nwell post step
.subckt pair PAD NW VDD VSS
xup PAD VDD NW NW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown PAD VDD MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow MID VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xdut pad nw vdd 0 pair
.end
