v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 80 0 0 {name=p3 lab=CLK}
C {iopin.sym} -160 120 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -160 160 0 0 {name=p5 lab=VREF}
C {opin.sym} -160 200 0 0 {name=p6 lab=Q}
C {opin.sym} -160 240 0 0 {name=p7 lab=QB}
C {ladder.sym} 270 60 0 0 {name=XLAD}
C {main_comparator.sym} 270 280 0 0 {name=XCMP}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 120 540 0 0 {name=RREF_0
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 400 540 0 0 {name=RREF_1
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 680 540 0 0 {name=RREF_2
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 960 540 0 0 {name=RREF_3
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1240 540 0 0 {name=RREF_4
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1520 540 0 0 {name=RREF_5
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1800 540 0 0 {name=RREF_6
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2080 540 0 0 {name=RREF_7
L=4.32
mult=1
model=res_xhigh_po_2p85
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 740 0 0 {name=MCF_1
W=6
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 740 0 0 {name=MCF_2
W=6
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 740 0 0 {name=MCF_3
W=6
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 740 0 0 {name=MCR_1
W=6
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=MCR_2
W=6
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 740 0 0 {name=MCR_3
W=6
L=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 20 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 120 40 0 0 {name=l2 sig_type=std_logic lab=VH}
C {lab_pin.sym} 120 60 0 0 {name=l3 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 120 80 0 0 {name=l4 sig_type=std_logic lab=VL}
C {lab_pin.sym} 120 100 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 240 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 260 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 280 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 300 0 0 {name=l9 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 120 320 0 0 {name=l10 sig_type=std_logic lab=VREFC}
C {lab_pin.sym} 420 240 0 1 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 260 0 1 {name=l12 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 490 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 120 590 0 0 {name=l14 sig_type=std_logic lab=RREF_1}
C {lab_pin.sym} 100 540 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 490 0 0 {name=l16 sig_type=std_logic lab=RREF_1}
C {lab_pin.sym} 400 590 0 0 {name=l17 sig_type=std_logic lab=RREF_2}
C {lab_pin.sym} 380 540 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 490 0 0 {name=l19 sig_type=std_logic lab=RREF_2}
C {lab_pin.sym} 680 590 0 0 {name=l20 sig_type=std_logic lab=RREF_3}
C {lab_pin.sym} 660 540 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 490 0 0 {name=l22 sig_type=std_logic lab=RREF_3}
C {lab_pin.sym} 960 590 0 0 {name=l23 sig_type=std_logic lab=RREF_4}
C {lab_pin.sym} 940 540 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 490 0 0 {name=l25 sig_type=std_logic lab=RREF_4}
C {lab_pin.sym} 1240 590 0 0 {name=l26 sig_type=std_logic lab=RREF_5}
C {lab_pin.sym} 1220 540 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 490 0 0 {name=l28 sig_type=std_logic lab=RREF_5}
C {lab_pin.sym} 1520 590 0 0 {name=l29 sig_type=std_logic lab=RREF_6}
C {lab_pin.sym} 1500 540 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 490 0 0 {name=l31 sig_type=std_logic lab=RREF_6}
C {lab_pin.sym} 1800 590 0 0 {name=l32 sig_type=std_logic lab=RREF_7}
C {lab_pin.sym} 1780 540 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 490 0 0 {name=l34 sig_type=std_logic lab=RREF_7}
C {lab_pin.sym} 2080 590 0 0 {name=l35 sig_type=std_logic lab=VREFC}
C {lab_pin.sym} 2060 540 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 690 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 740 0 0 {name=l38 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 140 790 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 740 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 690 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 740 0 0 {name=l42 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 420 790 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 740 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 690 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 740 0 0 {name=l46 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 700 790 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 740 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 690 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 740 0 0 {name=l50 sig_type=std_logic lab=VREFC}
C {lab_pin.sym} 980 790 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 740 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 690 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 740 0 0 {name=l54 sig_type=std_logic lab=VREFC}
C {lab_pin.sym} 1260 790 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 740 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 690 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 740 0 0 {name=l58 sig_type=std_logic lab=VREFC}
C {lab_pin.sym} 1540 790 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 740 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 120 510 120 490 {}
N 120 570 120 590 {}
N 400 510 400 490 {}
N 400 570 400 590 {}
N 680 510 680 490 {}
N 680 570 680 590 {}
N 960 510 960 490 {}
N 960 570 960 590 {}
N 1240 510 1240 490 {}
N 1240 570 1240 590 {}
N 1520 510 1520 490 {}
N 1520 570 1520 590 {}
N 1800 510 1800 490 {}
N 1800 570 1800 590 {}
N 2080 510 2080 490 {}
N 2080 570 2080 590 {}
N 140 710 140 690 {}
N 140 770 140 790 {}
N 140 740 240 740 {}
N 420 710 420 690 {}
N 420 770 420 790 {}
N 420 740 520 740 {}
N 700 710 700 690 {}
N 700 770 700 790 {}
N 700 740 800 740 {}
N 980 710 980 690 {}
N 980 770 980 790 {}
N 980 740 1080 740 {}
N 1260 710 1260 690 {}
N 1260 770 1260 790 {}
N 1260 740 1360 740 {}
N 1540 710 1540 690 {}
N 1540 770 1540 790 {}
N 1540 740 1640 740 {}
