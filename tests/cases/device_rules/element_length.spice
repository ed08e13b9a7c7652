** an element pfet at L 0.34 um
.subckt dl_buffer A Y VDD VSS
XMN1 mid A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMP1 mid A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.34 W=1 nf=1 m=1
XMN2 Y mid VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMP2 Y mid VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends
