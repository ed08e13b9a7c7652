** a continuation that lost its plus sign
.subckt dl_buffer A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt
0.35 W=1 nf=1 m=1
.ends
