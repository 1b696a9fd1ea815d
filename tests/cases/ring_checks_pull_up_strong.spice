* Written by tests/cases/ring_checks_cases.py, do not edit.
.subckt ring_clock VDD VSS VREF VH VL UNDER OVER EN CLK
IPU PB VSS 2u
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
IPD VDD NB 1u
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMPS1 SP1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI1 N1 N11 SP1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS1 SN1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMPEN N1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMNI1 N1 N11 SE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMNEN SE EN SN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMPS2 SP2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI2 N2 N1 SP2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS2 SN2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI2 N2 N1 SN2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS3 SP3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI3 N3 N2 SP3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS3 SN3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI3 N3 N2 SN3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS4 SP4 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI4 N4 N3 SP4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS4 SN4 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI4 N4 N3 SN4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS5 SP5 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI5 N5 N4 SP5 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS5 SN5 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI5 N5 N4 SN5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS6 SP6 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI6 N6 N5 SP6 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS6 SN6 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI6 N6 N5 SN6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS7 SP7 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI7 N7 N6 SP7 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS7 SN7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI7 N7 N6 SN7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS8 SP8 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI8 N8 N7 SP8 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS8 SN8 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI8 N8 N7 SN8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS9 SP9 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI9 N9 N8 SP9 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS9 SN9 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI9 N9 N8 SN9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS10 SP10 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI10 N10 N9 SP10 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS10 SN10 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI10 N10 N9 SN10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPS11 SP11 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XMPI11 N11 N10 SP11 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMNS11 SN11 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMNI11 N11 N10 SN11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMBP1 B1 N11 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMBN1 B1 N11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XMBP2 B2 B1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMBN2 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMBP3 CLK B2 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15
XMBN3 CLK B2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15
.ends
