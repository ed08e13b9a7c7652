** a flop nfet at W 0.41 um
.subckt tdc_flop D CLK Q VDD VSS
XMN1 Q D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.41 nf=1 m=1
XMP1 Q D VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends
