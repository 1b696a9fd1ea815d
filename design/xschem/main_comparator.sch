v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -160 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -160 160 0 0 {name=p5 lab=INN}
C {opin.sym} -160 200 0 0 {name=p6 lab=Q}
C {opin.sym} -160 240 0 0 {name=p7 lab=QB}
C {double_tail.sym} 270 60 0 0 {name=XCORE}
C {sky130_fd_pr/pfet_01v8.sym} 120 320 0 0 {name=MQP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MQP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MQN1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MQN2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 520 0 0 {name=MBP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MBP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=MBN1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MBN2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 80 0 0 {name=l4 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 100 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 20 0 1 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 40 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 140 370 0 1 {name=l8 sig_type=std_logic lab=QM}
C {lab_pin.sym} 100 320 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 140 270 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 320 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 370 0 1 {name=l12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 320 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 270 0 1 {name=l14 sig_type=std_logic lab=QM}
C {lab_pin.sym} 520 320 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 270 0 1 {name=l16 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 320 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 370 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 320 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 270 0 1 {name=l20 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 320 0 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 980 370 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 570 0 1 {name=l24 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 100 520 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 140 470 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 520 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 570 0 1 {name=l28 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 520 0 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 470 0 1 {name=l30 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 520 520 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 470 0 1 {name=l32 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 520 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 570 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 470 0 1 {name=l36 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 520 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 570 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 140 350 140 370 {}
N 140 290 140 270 {}
N 140 320 240 320 {}
N 420 350 420 370 {}
N 420 290 420 270 {}
N 420 320 520 320 {}
N 700 290 700 270 {}
N 700 350 700 370 {}
N 700 320 800 320 {}
N 980 290 980 270 {}
N 980 350 980 370 {}
N 980 320 1080 320 {}
N 140 550 140 570 {}
N 140 490 140 470 {}
N 140 520 240 520 {}
N 420 550 420 570 {}
N 420 490 420 470 {}
N 420 520 520 520 {}
N 700 490 700 470 {}
N 700 550 700 570 {}
N 700 520 800 520 {}
N 980 490 980 470 {}
N 980 550 980 570 {}
N 980 520 1080 520 {}
