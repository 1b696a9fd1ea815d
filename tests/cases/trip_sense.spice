* Schematic-level sense after the sizing interface, for the trip bench until
* the views step writes the cell. The test includes main_comparator.

.subckt ladder VOUT VH VFB VL VSS
XR1_0 VOUT R1_1 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_1 R1_1 R1_2 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_2 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_3 R1_3 R1_4 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_4 R1_4 R1_5 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_5 R1_5 R1_6 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_6 R1_6 R1_7 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR1_7 R1_7 VH VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR2_0 VH VFB VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR3_0 VFB VL VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_0 VL R4_1 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_1 R4_1 R4_2 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_2 R4_2 R4_3 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_3 R4_3 R4_4 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_4 R4_4 R4_5 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_5 R4_5 R4_6 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_6 R4_6 R4_7 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_7 R4_7 R4_8 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_8 R4_8 R4_9 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_9 R4_9 R4_10 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_10 R4_10 R4_11 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_11 R4_11 R4_12 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_12 R4_12 R4_13 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_13 R4_13 R4_14 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_14 R4_14 R4_15 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_15 R4_15 R4_16 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_16 R4_16 R4_17 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_17 R4_17 R4_18 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_18 R4_18 R4_19 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_19 R4_19 R4_20 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_20 R4_20 R4_21 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_21 R4_21 R4_22 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_22 R4_22 R4_23 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_23 R4_23 R4_24 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_24 R4_24 R4_25 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_25 R4_25 R4_26 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_26 R4_26 R4_27 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_27 R4_27 R4_28 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_28 R4_28 R4_29 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_29 R4_29 R4_30 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_30 R4_30 R4_31 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_31 R4_31 R4_32 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_32 R4_32 R4_33 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_33 R4_33 R4_34 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_34 R4_34 R4_35 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XR4_35 R4_35 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRD_0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
.ends

.subckt sense VDD VSS CLK VOUT VREF Q QB
XLAD VOUT VH VFB VL VSS ladder
XCMP VDD VSS CLK VFB VREFC Q QB main_comparator
XRREF_0 VREF RREF_1 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRREF_1 RREF_1 RREF_2 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRREF_2 RREF_2 RREF_3 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRREF_3 RREF_3 RREF_4 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRREF_4 RREF_4 RREF_5 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRREF_5 RREF_5 RREF_6 VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XRREF_6 RREF_6 VREFC VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1
XMCF_0 VSS VFB VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCF_1 VSS VFB VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCF_2 VSS VFB VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCF_3 VSS VFB VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCR_0 VSS VREFC VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCR_1 VSS VREFC VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCR_2 VSS VREFC VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCR_3 VSS VREFC VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
