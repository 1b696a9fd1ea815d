* Stand-in for main_comparator in the supply check's tests: a kit inverter on CLK charges 1 pF.
.subckt main_comparator VDD VSS CLK INP INN Q QB
XMP Q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
XMN Q CLK VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
CLOAD Q VSS 1p
.ends
