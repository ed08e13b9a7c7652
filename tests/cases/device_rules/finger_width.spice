** a bin pfet of W 0.82 um in two fingers, 0.41 um each
.subckt tdc_bin IN OUT VDD VSS
XMN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XMP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.82 nf=2 m=1
.ends
