* an hvt PMOS whose model bin has a negative Pclm at ss
.subckt bad_bin D G S
xlimit D G S S sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
