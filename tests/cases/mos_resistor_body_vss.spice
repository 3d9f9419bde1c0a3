* mos_resistor with MA1's body on VSS, case a of the shared resistor probe
.subckt mos_resistor VDD VSS X
XMA1_0 VDD VDD X VSS sky130_fd_pr__nfet_01v8 W=1.42 L=4 nf=1
XMA2_0 X X VSS VSS sky130_fd_pr__nfet_01v8 W=1.42 L=4 nf=1
.ends mos_resistor
