* mos_resistor with MA1 10% wider than MA2
.subckt mos_resistor VDD VSS X
XMA1_0 VDD VDD X X sky130_fd_pr__nfet_01v8 W=1.562 L=4 nf=1
XMA2_0 X X VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=4 nf=1
.ends mos_resistor
