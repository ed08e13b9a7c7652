** the bin's flop instance carries m=2
.subckt tdc_bin IN CLK OUT Q VDD VSS
XMN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XMP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
x1 OUT CLK Q VDD VSS tdc_flop m=2
.ends

.subckt tdc_flop D CLK Q VDD VSS
XMN1 Q D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 Q D VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends
