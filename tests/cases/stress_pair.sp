pair of pad-facing devices for the stress post step
.subckt pair PAD MID VDD VSS
xtop PAD VDD MID MID sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow MID VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xdut pad mid vdd 0 pair
.end
