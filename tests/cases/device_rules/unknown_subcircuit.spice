** the bin calls a flop that the netlist does not define
.subckt tdc_bin IN CLK OUT Q VDD VSS
XMN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XMP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
x1 OUT CLK Q VDD VSS tdc_flop
.ends
