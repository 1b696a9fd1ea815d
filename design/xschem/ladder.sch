v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VH}
C {iopin.sym} -160 80 0 0 {name=p3 lab=VFB}
C {iopin.sym} -160 120 0 0 {name=p4 lab=VL}
C {iopin.sym} -160 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 100 0 0 {name=R1_0
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 100 0 0 {name=R1_1
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 680 100 0 0 {name=R1_2
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 960 100 0 0 {name=R1_3
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1240 100 0 0 {name=R1_4
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1520 100 0 0 {name=R1_5
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1800 100 0 0 {name=R1_6
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2080 100 0 0 {name=R1_7
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2360 100 0 0 {name=R1_8
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2640 100 0 0 {name=R2
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2920 100 0 0 {name=R3
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3200 100 0 0 {name=R4_0
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 300 0 0 {name=R4_1
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 300 0 0 {name=R4_2
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 680 300 0 0 {name=R4_3
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 960 300 0 0 {name=R4_4
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1240 300 0 0 {name=R4_5
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1520 300 0 0 {name=R4_6
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1800 300 0 0 {name=R4_7
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2080 300 0 0 {name=R4_8
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2360 300 0 0 {name=R4_9
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2640 300 0 0 {name=R4_10
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2920 300 0 0 {name=R4_11
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3200 300 0 0 {name=R4_12
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 500 0 0 {name=R4_13
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 500 0 0 {name=R4_14
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 680 500 0 0 {name=R4_15
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 960 500 0 0 {name=R4_16
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1240 500 0 0 {name=R4_17
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1520 500 0 0 {name=R4_18
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1800 500 0 0 {name=R4_19
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2080 500 0 0 {name=R4_20
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2360 500 0 0 {name=R4_21
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2640 500 0 0 {name=R4_22
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2920 500 0 0 {name=R4_23
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3200 500 0 0 {name=R4_24
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 700 0 0 {name=R4_25
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 700 0 0 {name=R4_26
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 680 700 0 0 {name=R4_27
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 960 700 0 0 {name=R4_28
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1240 700 0 0 {name=R4_29
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1520 700 0 0 {name=R4_30
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1800 700 0 0 {name=R4_31
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2080 700 0 0 {name=R4_32
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2360 700 0 0 {name=R4_33
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2640 700 0 0 {name=R4_34
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2920 700 0 0 {name=R4_35
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3200 700 0 0 {name=R4_36
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 900 0 0 {name=R4_37
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 900 0 0 {name=R4_38
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 1100 0 0 {name=RD_0
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 1100 0 0 {name=RD_1
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {lab_pin.sym} 120 50 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 120 150 0 0 {name=l2 sig_type=std_logic lab=R1_1}
C {lab_pin.sym} 100 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 50 0 0 {name=l4 sig_type=std_logic lab=R1_1}
C {lab_pin.sym} 400 150 0 0 {name=l5 sig_type=std_logic lab=R1_2}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 50 0 0 {name=l7 sig_type=std_logic lab=R1_2}
C {lab_pin.sym} 680 150 0 0 {name=l8 sig_type=std_logic lab=R1_3}
C {lab_pin.sym} 660 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 50 0 0 {name=l10 sig_type=std_logic lab=R1_3}
C {lab_pin.sym} 960 150 0 0 {name=l11 sig_type=std_logic lab=R1_4}
C {lab_pin.sym} 940 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 50 0 0 {name=l13 sig_type=std_logic lab=R1_4}
C {lab_pin.sym} 1240 150 0 0 {name=l14 sig_type=std_logic lab=R1_5}
C {lab_pin.sym} 1220 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 50 0 0 {name=l16 sig_type=std_logic lab=R1_5}
C {lab_pin.sym} 1520 150 0 0 {name=l17 sig_type=std_logic lab=R1_6}
C {lab_pin.sym} 1500 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 50 0 0 {name=l19 sig_type=std_logic lab=R1_6}
C {lab_pin.sym} 1800 150 0 0 {name=l20 sig_type=std_logic lab=R1_7}
C {lab_pin.sym} 1780 100 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 50 0 0 {name=l22 sig_type=std_logic lab=R1_7}
C {lab_pin.sym} 2080 150 0 0 {name=l23 sig_type=std_logic lab=R1_8}
C {lab_pin.sym} 2060 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 50 0 0 {name=l25 sig_type=std_logic lab=R1_8}
C {lab_pin.sym} 2360 150 0 0 {name=l26 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2340 100 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 50 0 0 {name=l28 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2640 150 0 0 {name=l29 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 2620 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 50 0 0 {name=l31 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 2920 150 0 0 {name=l32 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2900 100 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 50 0 0 {name=l34 sig_type=std_logic lab=VL}
C {lab_pin.sym} 3200 150 0 0 {name=l35 sig_type=std_logic lab=R4_1}
C {lab_pin.sym} 3180 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 250 0 0 {name=l37 sig_type=std_logic lab=R4_1}
C {lab_pin.sym} 120 350 0 0 {name=l38 sig_type=std_logic lab=R4_2}
C {lab_pin.sym} 100 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 250 0 0 {name=l40 sig_type=std_logic lab=R4_2}
C {lab_pin.sym} 400 350 0 0 {name=l41 sig_type=std_logic lab=R4_3}
C {lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 250 0 0 {name=l43 sig_type=std_logic lab=R4_3}
C {lab_pin.sym} 680 350 0 0 {name=l44 sig_type=std_logic lab=R4_4}
C {lab_pin.sym} 660 300 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 250 0 0 {name=l46 sig_type=std_logic lab=R4_4}
C {lab_pin.sym} 960 350 0 0 {name=l47 sig_type=std_logic lab=R4_5}
C {lab_pin.sym} 940 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 250 0 0 {name=l49 sig_type=std_logic lab=R4_5}
C {lab_pin.sym} 1240 350 0 0 {name=l50 sig_type=std_logic lab=R4_6}
C {lab_pin.sym} 1220 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 250 0 0 {name=l52 sig_type=std_logic lab=R4_6}
C {lab_pin.sym} 1520 350 0 0 {name=l53 sig_type=std_logic lab=R4_7}
C {lab_pin.sym} 1500 300 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 250 0 0 {name=l55 sig_type=std_logic lab=R4_7}
C {lab_pin.sym} 1800 350 0 0 {name=l56 sig_type=std_logic lab=R4_8}
C {lab_pin.sym} 1780 300 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 250 0 0 {name=l58 sig_type=std_logic lab=R4_8}
C {lab_pin.sym} 2080 350 0 0 {name=l59 sig_type=std_logic lab=R4_9}
C {lab_pin.sym} 2060 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 250 0 0 {name=l61 sig_type=std_logic lab=R4_9}
C {lab_pin.sym} 2360 350 0 0 {name=l62 sig_type=std_logic lab=R4_10}
C {lab_pin.sym} 2340 300 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 250 0 0 {name=l64 sig_type=std_logic lab=R4_10}
C {lab_pin.sym} 2640 350 0 0 {name=l65 sig_type=std_logic lab=R4_11}
C {lab_pin.sym} 2620 300 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 250 0 0 {name=l67 sig_type=std_logic lab=R4_11}
C {lab_pin.sym} 2920 350 0 0 {name=l68 sig_type=std_logic lab=R4_12}
C {lab_pin.sym} 2900 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 250 0 0 {name=l70 sig_type=std_logic lab=R4_12}
C {lab_pin.sym} 3200 350 0 0 {name=l71 sig_type=std_logic lab=R4_13}
C {lab_pin.sym} 3180 300 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 450 0 0 {name=l73 sig_type=std_logic lab=R4_13}
C {lab_pin.sym} 120 550 0 0 {name=l74 sig_type=std_logic lab=R4_14}
C {lab_pin.sym} 100 500 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 450 0 0 {name=l76 sig_type=std_logic lab=R4_14}
C {lab_pin.sym} 400 550 0 0 {name=l77 sig_type=std_logic lab=R4_15}
C {lab_pin.sym} 380 500 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 450 0 0 {name=l79 sig_type=std_logic lab=R4_15}
C {lab_pin.sym} 680 550 0 0 {name=l80 sig_type=std_logic lab=R4_16}
C {lab_pin.sym} 660 500 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 450 0 0 {name=l82 sig_type=std_logic lab=R4_16}
C {lab_pin.sym} 960 550 0 0 {name=l83 sig_type=std_logic lab=R4_17}
C {lab_pin.sym} 940 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 450 0 0 {name=l85 sig_type=std_logic lab=R4_17}
C {lab_pin.sym} 1240 550 0 0 {name=l86 sig_type=std_logic lab=R4_18}
C {lab_pin.sym} 1220 500 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 450 0 0 {name=l88 sig_type=std_logic lab=R4_18}
C {lab_pin.sym} 1520 550 0 0 {name=l89 sig_type=std_logic lab=R4_19}
C {lab_pin.sym} 1500 500 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 450 0 0 {name=l91 sig_type=std_logic lab=R4_19}
C {lab_pin.sym} 1800 550 0 0 {name=l92 sig_type=std_logic lab=R4_20}
C {lab_pin.sym} 1780 500 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 450 0 0 {name=l94 sig_type=std_logic lab=R4_20}
C {lab_pin.sym} 2080 550 0 0 {name=l95 sig_type=std_logic lab=R4_21}
C {lab_pin.sym} 2060 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 450 0 0 {name=l97 sig_type=std_logic lab=R4_21}
C {lab_pin.sym} 2360 550 0 0 {name=l98 sig_type=std_logic lab=R4_22}
C {lab_pin.sym} 2340 500 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 450 0 0 {name=l100 sig_type=std_logic lab=R4_22}
C {lab_pin.sym} 2640 550 0 0 {name=l101 sig_type=std_logic lab=R4_23}
C {lab_pin.sym} 2620 500 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 450 0 0 {name=l103 sig_type=std_logic lab=R4_23}
C {lab_pin.sym} 2920 550 0 0 {name=l104 sig_type=std_logic lab=R4_24}
C {lab_pin.sym} 2900 500 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 450 0 0 {name=l106 sig_type=std_logic lab=R4_24}
C {lab_pin.sym} 3200 550 0 0 {name=l107 sig_type=std_logic lab=R4_25}
C {lab_pin.sym} 3180 500 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 650 0 0 {name=l109 sig_type=std_logic lab=R4_25}
C {lab_pin.sym} 120 750 0 0 {name=l110 sig_type=std_logic lab=R4_26}
C {lab_pin.sym} 100 700 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 650 0 0 {name=l112 sig_type=std_logic lab=R4_26}
C {lab_pin.sym} 400 750 0 0 {name=l113 sig_type=std_logic lab=R4_27}
C {lab_pin.sym} 380 700 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 650 0 0 {name=l115 sig_type=std_logic lab=R4_27}
C {lab_pin.sym} 680 750 0 0 {name=l116 sig_type=std_logic lab=R4_28}
C {lab_pin.sym} 660 700 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 650 0 0 {name=l118 sig_type=std_logic lab=R4_28}
C {lab_pin.sym} 960 750 0 0 {name=l119 sig_type=std_logic lab=R4_29}
C {lab_pin.sym} 940 700 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 650 0 0 {name=l121 sig_type=std_logic lab=R4_29}
C {lab_pin.sym} 1240 750 0 0 {name=l122 sig_type=std_logic lab=R4_30}
C {lab_pin.sym} 1220 700 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 650 0 0 {name=l124 sig_type=std_logic lab=R4_30}
C {lab_pin.sym} 1520 750 0 0 {name=l125 sig_type=std_logic lab=R4_31}
C {lab_pin.sym} 1500 700 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 650 0 0 {name=l127 sig_type=std_logic lab=R4_31}
C {lab_pin.sym} 1800 750 0 0 {name=l128 sig_type=std_logic lab=R4_32}
C {lab_pin.sym} 1780 700 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 650 0 0 {name=l130 sig_type=std_logic lab=R4_32}
C {lab_pin.sym} 2080 750 0 0 {name=l131 sig_type=std_logic lab=R4_33}
C {lab_pin.sym} 2060 700 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 650 0 0 {name=l133 sig_type=std_logic lab=R4_33}
C {lab_pin.sym} 2360 750 0 0 {name=l134 sig_type=std_logic lab=R4_34}
C {lab_pin.sym} 2340 700 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 650 0 0 {name=l136 sig_type=std_logic lab=R4_34}
C {lab_pin.sym} 2640 750 0 0 {name=l137 sig_type=std_logic lab=R4_35}
C {lab_pin.sym} 2620 700 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 650 0 0 {name=l139 sig_type=std_logic lab=R4_35}
C {lab_pin.sym} 2920 750 0 0 {name=l140 sig_type=std_logic lab=R4_36}
C {lab_pin.sym} 2900 700 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 650 0 0 {name=l142 sig_type=std_logic lab=R4_36}
C {lab_pin.sym} 3200 750 0 0 {name=l143 sig_type=std_logic lab=R4_37}
C {lab_pin.sym} 3180 700 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l145 sig_type=std_logic lab=R4_37}
C {lab_pin.sym} 120 950 0 0 {name=l146 sig_type=std_logic lab=R4_38}
C {lab_pin.sym} 100 900 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 850 0 0 {name=l148 sig_type=std_logic lab=R4_38}
C {lab_pin.sym} 400 950 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1050 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1150 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1100 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1050 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1150 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=l156 sig_type=std_logic lab=VSS}
N 120 70 120 50 {}
N 120 130 120 150 {}
N 400 70 400 50 {}
N 400 130 400 150 {}
N 680 70 680 50 {}
N 680 130 680 150 {}
N 960 70 960 50 {}
N 960 130 960 150 {}
N 1240 70 1240 50 {}
N 1240 130 1240 150 {}
N 1520 70 1520 50 {}
N 1520 130 1520 150 {}
N 1800 70 1800 50 {}
N 1800 130 1800 150 {}
N 2080 70 2080 50 {}
N 2080 130 2080 150 {}
N 2360 70 2360 50 {}
N 2360 130 2360 150 {}
N 2640 70 2640 50 {}
N 2640 130 2640 150 {}
N 2920 70 2920 50 {}
N 2920 130 2920 150 {}
N 3200 70 3200 50 {}
N 3200 130 3200 150 {}
N 120 270 120 250 {}
N 120 330 120 350 {}
N 400 270 400 250 {}
N 400 330 400 350 {}
N 680 270 680 250 {}
N 680 330 680 350 {}
N 960 270 960 250 {}
N 960 330 960 350 {}
N 1240 270 1240 250 {}
N 1240 330 1240 350 {}
N 1520 270 1520 250 {}
N 1520 330 1520 350 {}
N 1800 270 1800 250 {}
N 1800 330 1800 350 {}
N 2080 270 2080 250 {}
N 2080 330 2080 350 {}
N 2360 270 2360 250 {}
N 2360 330 2360 350 {}
N 2640 270 2640 250 {}
N 2640 330 2640 350 {}
N 2920 270 2920 250 {}
N 2920 330 2920 350 {}
N 3200 270 3200 250 {}
N 3200 330 3200 350 {}
N 120 470 120 450 {}
N 120 530 120 550 {}
N 400 470 400 450 {}
N 400 530 400 550 {}
N 680 470 680 450 {}
N 680 530 680 550 {}
N 960 470 960 450 {}
N 960 530 960 550 {}
N 1240 470 1240 450 {}
N 1240 530 1240 550 {}
N 1520 470 1520 450 {}
N 1520 530 1520 550 {}
N 1800 470 1800 450 {}
N 1800 530 1800 550 {}
N 2080 470 2080 450 {}
N 2080 530 2080 550 {}
N 2360 470 2360 450 {}
N 2360 530 2360 550 {}
N 2640 470 2640 450 {}
N 2640 530 2640 550 {}
N 2920 470 2920 450 {}
N 2920 530 2920 550 {}
N 3200 470 3200 450 {}
N 3200 530 3200 550 {}
N 120 670 120 650 {}
N 120 730 120 750 {}
N 400 670 400 650 {}
N 400 730 400 750 {}
N 680 670 680 650 {}
N 680 730 680 750 {}
N 960 670 960 650 {}
N 960 730 960 750 {}
N 1240 670 1240 650 {}
N 1240 730 1240 750 {}
N 1520 670 1520 650 {}
N 1520 730 1520 750 {}
N 1800 670 1800 650 {}
N 1800 730 1800 750 {}
N 2080 670 2080 650 {}
N 2080 730 2080 750 {}
N 2360 670 2360 650 {}
N 2360 730 2360 750 {}
N 2640 670 2640 650 {}
N 2640 730 2640 750 {}
N 2920 670 2920 650 {}
N 2920 730 2920 750 {}
N 3200 670 3200 650 {}
N 3200 730 3200 750 {}
N 120 870 120 850 {}
N 120 930 120 950 {}
N 400 870 400 850 {}
N 400 930 400 950 {}
N 120 1070 120 1050 {}
N 120 1130 120 1150 {}
N 400 1070 400 1050 {}
N 400 1130 400 1150 {}
