* Written by tests/cases/sense_checks_cases.py, do not edit.
.subckt ladder VOUT VH VFB VL VSS
XR1_0 VOUT R1_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_1 R1_1 R1_2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_2 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_3 R1_3 R1_4 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_4 R1_4 R1_5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_5 R1_5 R1_6 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_6 R1_6 R1_7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR1_7 R1_7 VL VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR2_0 VL VFB VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR3_0 VFB VH VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_0 VH R4_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_1 R4_1 R4_2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_2 R4_2 R4_3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_3 R4_3 R4_4 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_4 R4_4 R4_5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_5 R4_5 R4_6 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_6 R4_6 R4_7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_7 R4_7 R4_8 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_8 R4_8 R4_9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_9 R4_9 R4_10 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_10 R4_10 R4_11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_11 R4_11 R4_12 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_12 R4_12 R4_13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_13 R4_13 R4_14 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_14 R4_14 R4_15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_15 R4_15 R4_16 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_16 R4_16 R4_17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_17 R4_17 R4_18 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_18 R4_18 R4_19 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_19 R4_19 R4_20 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_20 R4_20 R4_21 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_21 R4_21 R4_22 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_22 R4_22 R4_23 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_23 R4_23 R4_24 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_24 R4_24 R4_25 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_25 R4_25 R4_26 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_26 R4_26 R4_27 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_27 R4_27 R4_28 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_28 R4_28 R4_29 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_29 R4_29 R4_30 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_30 R4_30 R4_31 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_31 R4_31 R4_32 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_32 R4_32 R4_33 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_33 R4_33 R4_34 VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XR4_34 R4_34 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XRD_0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=3.3
.ends
