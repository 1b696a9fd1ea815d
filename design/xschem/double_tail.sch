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
C {opin.sym} -160 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -160 240 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=MT1
W=3
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=M1_1
W=9.85
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1_2
W=9.85
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=M2_1
W=9.85
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M2_2
W=9.85
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MD_1
W=9.85
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 300 0 0 {name=MD_2
W=9.85
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 500 0 0 {name=MT2
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP3
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 500 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=MN3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MN4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 500 0 0 {name=MN5
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN6
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 700 0 0 {name=MCP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MCN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 50 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 100 100 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l5 sig_type=std_logic lab=FN}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 50 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 150 0 1 {name=l9 sig_type=std_logic lab=FP}
C {lab_pin.sym} 660 100 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 700 50 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 250 0 1 {name=l13 sig_type=std_logic lab=FN}
C {lab_pin.sym} 100 300 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 140 350 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 240 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l17 sig_type=std_logic lab=FN}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 350 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 250 0 1 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} 660 300 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 700 350 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 250 0 1 {name=l25 sig_type=std_logic lab=FP}
C {lab_pin.sym} 940 300 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 350 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1080 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 550 0 1 {name=l37 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 100 500 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 140 450 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 500 0 0 {name=l42 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 450 0 1 {name=l43 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 520 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 550 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 500 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 450 0 1 {name=l47 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 800 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 450 0 1 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 940 500 0 0 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 450 0 1 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 500 0 0 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 450 0 1 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1500 500 0 0 {name=l58 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1540 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1780 500 0 0 {name=l62 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1820 550 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 750 0 1 {name=l65 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 100 700 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 650 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 700 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 650 0 1 {name=l69 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 380 700 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 750 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 140 70 140 50 {}
N 140 130 140 150 {}
N 140 100 240 100 {}
N 420 130 420 150 {}
N 420 70 420 50 {}
N 420 100 520 100 {}
N 700 130 700 150 {}
N 700 70 700 50 {}
N 700 100 800 100 {}
N 140 270 140 250 {}
N 140 330 140 350 {}
N 140 300 240 300 {}
N 420 270 420 250 {}
N 420 330 420 350 {}
N 420 300 520 300 {}
N 700 270 700 250 {}
N 700 330 700 350 {}
N 700 300 800 300 {}
N 980 270 980 250 {}
N 980 330 980 350 {}
N 980 300 1080 300 {}
N 1260 270 1260 250 {}
N 1260 330 1260 350 {}
N 1260 300 1360 300 {}
N 1540 270 1540 250 {}
N 1540 330 1540 350 {}
N 1540 300 1640 300 {}
N 140 530 140 550 {}
N 140 470 140 450 {}
N 140 500 240 500 {}
N 420 530 420 550 {}
N 420 470 420 450 {}
N 420 500 520 500 {}
N 700 530 700 550 {}
N 700 470 700 450 {}
N 700 500 800 500 {}
N 980 470 980 450 {}
N 980 530 980 550 {}
N 980 500 1080 500 {}
N 1260 470 1260 450 {}
N 1260 530 1260 550 {}
N 1260 500 1360 500 {}
N 1540 470 1540 450 {}
N 1540 530 1540 550 {}
N 1540 500 1640 500 {}
N 1820 470 1820 450 {}
N 1820 530 1820 550 {}
N 1820 500 1920 500 {}
N 140 730 140 750 {}
N 140 670 140 650 {}
N 140 700 240 700 {}
N 420 670 420 650 {}
N 420 730 420 750 {}
N 420 700 520 700 {}
