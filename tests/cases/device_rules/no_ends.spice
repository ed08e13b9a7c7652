** cut off before .ends
.subckt dl_buffer A Y VDD VSS
XMN1 mid A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
