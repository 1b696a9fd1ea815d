v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -160 120 0 0 {name=p4 lab=VH}
C {ipin.sym} -160 160 0 0 {name=p5 lab=VL}
C {ipin.sym} -160 200 0 0 {name=p6 lab=UNDER}
C {ipin.sym} -160 240 0 0 {name=p7 lab=OVER}
C {ipin.sym} -160 280 0 0 {name=p8 lab=EN}
C {opin.sym} -160 320 0 0 {name=p9 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 120 100 0 0 {name=MPS1
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPI1
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 0 0 {name=MPEN
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=MNI1
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MNEN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 100 0 0 {name=MNS1_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNS1_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=MNS1_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 300 0 0 {name=MPS2
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPI2
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MNI2
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MNS2_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MNS2_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 300 0 0 {name=MNS2_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 500 0 0 {name=MPS3
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPI3
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=MNI3
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=MNS3_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MNS3_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 500 0 0 {name=MNS3_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 700 0 0 {name=MPS4
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MPI4
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 700 0 0 {name=MNI4
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=MNS4_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=MNS4_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 700 0 0 {name=MNS4_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 900 0 0 {name=MPS5
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPI5
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 900 0 0 {name=MNI5
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=MNS5_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=MNS5_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 900 0 0 {name=MNS5_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 1100 0 0 {name=MPS6
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPI6
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 1100 0 0 {name=MNI6
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=MNS6_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=MNS6_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1100 0 0 {name=MNS6_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 1300 0 0 {name=MPS7
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPI7
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=MNI7
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MNS7_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MNS7_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1300 0 0 {name=MNS7_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 1500 0 0 {name=MPS8
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPI8
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 1500 0 0 {name=MNI8
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=MNS8_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=MNS8_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1500 0 0 {name=MNS8_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 1700 0 0 {name=MPS9
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MPI9
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 1700 0 0 {name=MNI9
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=MNS9_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=MNS9_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1700 0 0 {name=MNS9_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 1900 0 0 {name=MPS10
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MPI10
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 1900 0 0 {name=MNI10
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 1900 0 0 {name=MNS10_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1900 0 0 {name=MNS10_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1900 0 0 {name=MNS10_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 2100 0 0 {name=MPS11
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MPI11
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 2100 0 0 {name=MNI11
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 2100 0 0 {name=MNS11_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2100 0 0 {name=MNS11_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2100 0 0 {name=MNS11_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 2300 0 0 {name=MREF
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 2300 0 0 {name=MREFS
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 2300 0 0 {name=MPD
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 960 2300 0 0 {name=MPDS
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2300 0 0 {name=MPBOFF
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 2500 0 0 {name=MTU_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=MTU_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 2500 0 0 {name=MTU_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 2500 0 0 {name=MTU_4
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2500 0 0 {name=MTU_5
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2500 0 0 {name=MTU_6
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=MTU_7
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2500 0 0 {name=MTU_8
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2500 0 0 {name=MSU1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2500 0 0 {name=MSU2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2920 2500 0 0 {name=MU1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2500 0 0 {name=MU2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3480 2500 0 0 {name=MTO_1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2500 0 0 {name=MTO_2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4040 2500 0 0 {name=MTO_3
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4320 2500 0 0 {name=MTO_4
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4600 2500 0 0 {name=MTO_5
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4880 2500 0 0 {name=MTO_6
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5160 2500 0 0 {name=MTO_7
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5440 2500 0 0 {name=MTO_8
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5720 2500 0 0 {name=MSO1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6000 2500 0 0 {name=MSO2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6280 2500 0 0 {name=MO1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6560 2500 0 0 {name=MO2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 2700 0 0 {name=MENP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MENN
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 2900 0 0 {name=MBP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 2900 0 0 {name=MBN1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 2900 0 0 {name=MBP2
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 2900 0 0 {name=MBN2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2900 0 0 {name=MBP3
W=16
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2900 0 0 {name=MBN3
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 150 0 1 {name=l1 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 100 100 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 50 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 150 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=N11}
C {lab_pin.sym} 420 50 0 1 {name=l7 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 150 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 660 100 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 50 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 50 0 1 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 940 100 0 0 {name=l14 sig_type=std_logic lab=N11}
C {lab_pin.sym} 980 150 0 1 {name=l15 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1080 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 50 0 1 {name=l17 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1260 150 0 1 {name=l19 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1360 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 50 0 1 {name=l21 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1500 100 0 0 {name=l22 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 50 0 1 {name=l25 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1780 100 0 0 {name=l26 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 50 0 1 {name=l29 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 2060 100 0 0 {name=l30 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 350 0 1 {name=l33 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 100 300 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 250 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 350 0 1 {name=l37 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 250 0 1 {name=l39 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 520 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 250 0 1 {name=l41 sig_type=std_logic lab=N2}
C {lab_pin.sym} 660 300 0 0 {name=l42 sig_type=std_logic lab=N1}
C {lab_pin.sym} 700 350 0 1 {name=l43 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 800 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 250 0 1 {name=l45 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 940 300 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 250 0 1 {name=l49 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1220 300 0 0 {name=l50 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 250 0 1 {name=l53 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1500 300 0 0 {name=l54 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 550 0 1 {name=l57 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 100 500 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 450 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 500 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l61 sig_type=std_logic lab=N3}
C {lab_pin.sym} 380 500 0 0 {name=l62 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 450 0 1 {name=l63 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 520 500 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 450 0 1 {name=l65 sig_type=std_logic lab=N3}
C {lab_pin.sym} 660 500 0 0 {name=l66 sig_type=std_logic lab=N2}
C {lab_pin.sym} 700 550 0 1 {name=l67 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 800 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 450 0 1 {name=l69 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 940 500 0 0 {name=l70 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 550 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 500 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 450 0 1 {name=l73 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1220 500 0 0 {name=l74 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 550 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 450 0 1 {name=l77 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1500 500 0 0 {name=l78 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 550 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 500 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 750 0 1 {name=l81 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 100 700 0 0 {name=l82 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 650 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 700 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 750 0 1 {name=l85 sig_type=std_logic lab=N4}
C {lab_pin.sym} 380 700 0 0 {name=l86 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 650 0 1 {name=l87 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 520 700 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 650 0 1 {name=l89 sig_type=std_logic lab=N4}
C {lab_pin.sym} 660 700 0 0 {name=l90 sig_type=std_logic lab=N3}
C {lab_pin.sym} 700 750 0 1 {name=l91 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 800 700 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 650 0 1 {name=l93 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 940 700 0 0 {name=l94 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 750 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 700 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 650 0 1 {name=l97 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 700 0 0 {name=l98 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 750 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 700 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 650 0 1 {name=l101 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1500 700 0 0 {name=l102 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 750 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 950 0 1 {name=l105 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 100 900 0 0 {name=l106 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 850 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 900 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 950 0 1 {name=l109 sig_type=std_logic lab=N5}
C {lab_pin.sym} 380 900 0 0 {name=l110 sig_type=std_logic lab=N4}
C {lab_pin.sym} 420 850 0 1 {name=l111 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 520 900 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 850 0 1 {name=l113 sig_type=std_logic lab=N5}
C {lab_pin.sym} 660 900 0 0 {name=l114 sig_type=std_logic lab=N4}
C {lab_pin.sym} 700 950 0 1 {name=l115 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 800 900 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 850 0 1 {name=l117 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 940 900 0 0 {name=l118 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 950 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 900 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 850 0 1 {name=l121 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1220 900 0 0 {name=l122 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 950 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 900 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 850 0 1 {name=l125 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1500 900 0 0 {name=l126 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 950 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 900 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1150 0 1 {name=l129 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 100 1100 0 0 {name=l130 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 1050 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1100 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1150 0 1 {name=l133 sig_type=std_logic lab=N6}
C {lab_pin.sym} 380 1100 0 0 {name=l134 sig_type=std_logic lab=N5}
C {lab_pin.sym} 420 1050 0 1 {name=l135 sig_type=std_logic lab=SP6}
C {lab_pin.sym} 520 1100 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1050 0 1 {name=l137 sig_type=std_logic lab=N6}
C {lab_pin.sym} 660 1100 0 0 {name=l138 sig_type=std_logic lab=N5}
C {lab_pin.sym} 700 1150 0 1 {name=l139 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 800 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1050 0 1 {name=l141 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 940 1100 0 0 {name=l142 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 1150 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1050 0 1 {name=l145 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 1220 1100 0 0 {name=l146 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1150 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1100 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1050 0 1 {name=l149 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 1500 1100 0 0 {name=l150 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 1150 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1100 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1350 0 1 {name=l153 sig_type=std_logic lab=SP7}
C {lab_pin.sym} 100 1300 0 0 {name=l154 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 1250 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1300 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1350 0 1 {name=l157 sig_type=std_logic lab=N7}
C {lab_pin.sym} 380 1300 0 0 {name=l158 sig_type=std_logic lab=N6}
C {lab_pin.sym} 420 1250 0 1 {name=l159 sig_type=std_logic lab=SP7}
C {lab_pin.sym} 520 1300 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1250 0 1 {name=l161 sig_type=std_logic lab=N7}
C {lab_pin.sym} 660 1300 0 0 {name=l162 sig_type=std_logic lab=N6}
C {lab_pin.sym} 700 1350 0 1 {name=l163 sig_type=std_logic lab=SN7}
C {lab_pin.sym} 800 1300 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1250 0 1 {name=l165 sig_type=std_logic lab=SN7}
C {lab_pin.sym} 940 1300 0 0 {name=l166 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 1350 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1300 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1250 0 1 {name=l169 sig_type=std_logic lab=SN7}
C {lab_pin.sym} 1220 1300 0 0 {name=l170 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1350 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1300 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1250 0 1 {name=l173 sig_type=std_logic lab=SN7}
C {lab_pin.sym} 1500 1300 0 0 {name=l174 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 1350 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1300 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1550 0 1 {name=l177 sig_type=std_logic lab=SP8}
C {lab_pin.sym} 100 1500 0 0 {name=l178 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 1450 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1500 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1550 0 1 {name=l181 sig_type=std_logic lab=N8}
C {lab_pin.sym} 380 1500 0 0 {name=l182 sig_type=std_logic lab=N7}
C {lab_pin.sym} 420 1450 0 1 {name=l183 sig_type=std_logic lab=SP8}
C {lab_pin.sym} 520 1500 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1450 0 1 {name=l185 sig_type=std_logic lab=N8}
C {lab_pin.sym} 660 1500 0 0 {name=l186 sig_type=std_logic lab=N7}
C {lab_pin.sym} 700 1550 0 1 {name=l187 sig_type=std_logic lab=SN8}
C {lab_pin.sym} 800 1500 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1450 0 1 {name=l189 sig_type=std_logic lab=SN8}
C {lab_pin.sym} 940 1500 0 0 {name=l190 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 1550 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1500 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1450 0 1 {name=l193 sig_type=std_logic lab=SN8}
C {lab_pin.sym} 1220 1500 0 0 {name=l194 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1550 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1500 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1450 0 1 {name=l197 sig_type=std_logic lab=SN8}
C {lab_pin.sym} 1500 1500 0 0 {name=l198 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 1550 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1500 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1750 0 1 {name=l201 sig_type=std_logic lab=SP9}
C {lab_pin.sym} 100 1700 0 0 {name=l202 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 1650 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1700 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1750 0 1 {name=l205 sig_type=std_logic lab=N9}
C {lab_pin.sym} 380 1700 0 0 {name=l206 sig_type=std_logic lab=N8}
C {lab_pin.sym} 420 1650 0 1 {name=l207 sig_type=std_logic lab=SP9}
C {lab_pin.sym} 520 1700 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1650 0 1 {name=l209 sig_type=std_logic lab=N9}
C {lab_pin.sym} 660 1700 0 0 {name=l210 sig_type=std_logic lab=N8}
C {lab_pin.sym} 700 1750 0 1 {name=l211 sig_type=std_logic lab=SN9}
C {lab_pin.sym} 800 1700 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1650 0 1 {name=l213 sig_type=std_logic lab=SN9}
C {lab_pin.sym} 940 1700 0 0 {name=l214 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 1750 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1700 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1650 0 1 {name=l217 sig_type=std_logic lab=SN9}
C {lab_pin.sym} 1220 1700 0 0 {name=l218 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1750 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1700 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1650 0 1 {name=l221 sig_type=std_logic lab=SN9}
C {lab_pin.sym} 1500 1700 0 0 {name=l222 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 1750 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1700 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1950 0 1 {name=l225 sig_type=std_logic lab=SP10}
C {lab_pin.sym} 100 1900 0 0 {name=l226 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 1850 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1900 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1950 0 1 {name=l229 sig_type=std_logic lab=N10}
C {lab_pin.sym} 380 1900 0 0 {name=l230 sig_type=std_logic lab=N9}
C {lab_pin.sym} 420 1850 0 1 {name=l231 sig_type=std_logic lab=SP10}
C {lab_pin.sym} 520 1900 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1850 0 1 {name=l233 sig_type=std_logic lab=N10}
C {lab_pin.sym} 660 1900 0 0 {name=l234 sig_type=std_logic lab=N9}
C {lab_pin.sym} 700 1950 0 1 {name=l235 sig_type=std_logic lab=SN10}
C {lab_pin.sym} 800 1900 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1850 0 1 {name=l237 sig_type=std_logic lab=SN10}
C {lab_pin.sym} 940 1900 0 0 {name=l238 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 1950 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1900 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1850 0 1 {name=l241 sig_type=std_logic lab=SN10}
C {lab_pin.sym} 1220 1900 0 0 {name=l242 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1950 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1900 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1850 0 1 {name=l245 sig_type=std_logic lab=SN10}
C {lab_pin.sym} 1500 1900 0 0 {name=l246 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 1950 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1900 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2150 0 1 {name=l249 sig_type=std_logic lab=SP11}
C {lab_pin.sym} 100 2100 0 0 {name=l250 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 2050 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2100 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2150 0 1 {name=l253 sig_type=std_logic lab=N11}
C {lab_pin.sym} 380 2100 0 0 {name=l254 sig_type=std_logic lab=N10}
C {lab_pin.sym} 420 2050 0 1 {name=l255 sig_type=std_logic lab=SP11}
C {lab_pin.sym} 520 2100 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2050 0 1 {name=l257 sig_type=std_logic lab=N11}
C {lab_pin.sym} 660 2100 0 0 {name=l258 sig_type=std_logic lab=N10}
C {lab_pin.sym} 700 2150 0 1 {name=l259 sig_type=std_logic lab=SN11}
C {lab_pin.sym} 800 2100 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2050 0 1 {name=l261 sig_type=std_logic lab=SN11}
C {lab_pin.sym} 940 2100 0 0 {name=l262 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 2150 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 2100 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2050 0 1 {name=l265 sig_type=std_logic lab=SN11}
C {lab_pin.sym} 1220 2100 0 0 {name=l266 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 2150 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2100 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2050 0 1 {name=l269 sig_type=std_logic lab=SN11}
C {lab_pin.sym} 1500 2100 0 0 {name=l270 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 2150 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2100 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2250 0 1 {name=l273 sig_type=std_logic lab=REFD}
C {lab_pin.sym} 100 2300 0 0 {name=l274 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 140 2350 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2300 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2250 0 1 {name=l277 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 2300 0 0 {name=l278 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 2350 0 1 {name=l279 sig_type=std_logic lab=REFD}
C {lab_pin.sym} 520 2300 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 2350 0 1 {name=l281 sig_type=std_logic lab=PB}
C {lab_pin.sym} 660 2300 0 0 {name=l282 sig_type=std_logic lab=PB}
C {lab_pin.sym} 700 2250 0 1 {name=l283 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 800 2300 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2350 0 1 {name=l285 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 940 2300 0 0 {name=l286 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 2250 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 2300 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 2250 0 1 {name=l289 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 2300 0 0 {name=l290 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1260 2350 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2300 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2450 0 1 {name=l293 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 100 2500 0 0 {name=l294 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 140 2550 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2500 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2450 0 1 {name=l297 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 380 2500 0 0 {name=l298 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 2550 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2500 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 2450 0 1 {name=l301 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 660 2500 0 0 {name=l302 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 2550 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2500 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2450 0 1 {name=l305 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 940 2500 0 0 {name=l306 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 2550 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 2500 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2450 0 1 {name=l309 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 1220 2500 0 0 {name=l310 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 2550 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2500 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2450 0 1 {name=l313 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 1500 2500 0 0 {name=l314 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1540 2550 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2500 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2450 0 1 {name=l317 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 1780 2500 0 0 {name=l318 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 2550 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 2500 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 2450 0 1 {name=l321 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 2060 2500 0 0 {name=l322 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 2550 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 2500 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 2450 0 1 {name=l325 sig_type=std_logic lab=TU2}
C {lab_pin.sym} 2340 2500 0 0 {name=l326 sig_type=std_logic lab=UNDER}
C {lab_pin.sym} 2380 2550 0 1 {name=l327 sig_type=std_logic lab=TU1}
C {lab_pin.sym} 2480 2500 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 2450 0 1 {name=l329 sig_type=std_logic lab=TUS}
C {lab_pin.sym} 2620 2500 0 0 {name=l330 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2660 2550 0 1 {name=l331 sig_type=std_logic lab=TU2}
C {lab_pin.sym} 2760 2500 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 2450 0 1 {name=l333 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2900 2500 0 0 {name=l334 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2940 2550 0 1 {name=l335 sig_type=std_logic lab=TUS}
C {lab_pin.sym} 3040 2500 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 2450 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 2500 0 0 {name=l338 sig_type=std_logic lab=VH}
C {lab_pin.sym} 3220 2550 0 1 {name=l339 sig_type=std_logic lab=TUS}
C {lab_pin.sym} 3320 2500 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 2450 0 1 {name=l341 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 3460 2500 0 0 {name=l342 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3500 2550 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 2500 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 2450 0 1 {name=l345 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 3740 2500 0 0 {name=l346 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3780 2550 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 2500 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 2450 0 1 {name=l349 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 4020 2500 0 0 {name=l350 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4060 2550 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 2500 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 2450 0 1 {name=l353 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 4300 2500 0 0 {name=l354 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4340 2550 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4440 2500 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 2450 0 1 {name=l357 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 4580 2500 0 0 {name=l358 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4620 2550 0 1 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 2500 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4900 2450 0 1 {name=l361 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 4860 2500 0 0 {name=l362 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4900 2550 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5000 2500 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5180 2450 0 1 {name=l365 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 5140 2500 0 0 {name=l366 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 5180 2550 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5280 2500 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5460 2450 0 1 {name=l369 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 5420 2500 0 0 {name=l370 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 5460 2550 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5560 2500 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5740 2450 0 1 {name=l373 sig_type=std_logic lab=TO2}
C {lab_pin.sym} 5700 2500 0 0 {name=l374 sig_type=std_logic lab=OVER}
C {lab_pin.sym} 5740 2550 0 1 {name=l375 sig_type=std_logic lab=TO1}
C {lab_pin.sym} 5840 2500 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 2450 0 1 {name=l377 sig_type=std_logic lab=TOS}
C {lab_pin.sym} 5980 2500 0 0 {name=l378 sig_type=std_logic lab=EN}
C {lab_pin.sym} 6020 2550 0 1 {name=l379 sig_type=std_logic lab=TO2}
C {lab_pin.sym} 6120 2500 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6300 2450 0 1 {name=l381 sig_type=std_logic lab=PB}
C {lab_pin.sym} 6260 2500 0 0 {name=l382 sig_type=std_logic lab=VL}
C {lab_pin.sym} 6300 2550 0 1 {name=l383 sig_type=std_logic lab=TOS}
C {lab_pin.sym} 6400 2500 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6580 2450 0 1 {name=l385 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6540 2500 0 0 {name=l386 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 6580 2550 0 1 {name=l387 sig_type=std_logic lab=TOS}
C {lab_pin.sym} 6680 2500 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2750 0 1 {name=l389 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 100 2700 0 0 {name=l390 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 2650 0 1 {name=l391 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2700 0 1 {name=l392 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2650 0 1 {name=l393 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 2700 0 0 {name=l394 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 2750 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2700 0 1 {name=l396 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2950 0 1 {name=l397 sig_type=std_logic lab=B1}
C {lab_pin.sym} 100 2900 0 0 {name=l398 sig_type=std_logic lab=N11}
C {lab_pin.sym} 140 2850 0 1 {name=l399 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2900 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2850 0 1 {name=l401 sig_type=std_logic lab=B1}
C {lab_pin.sym} 380 2900 0 0 {name=l402 sig_type=std_logic lab=N11}
C {lab_pin.sym} 420 2950 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2900 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 2950 0 1 {name=l405 sig_type=std_logic lab=B2}
C {lab_pin.sym} 660 2900 0 0 {name=l406 sig_type=std_logic lab=B1}
C {lab_pin.sym} 700 2850 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2900 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2850 0 1 {name=l409 sig_type=std_logic lab=B2}
C {lab_pin.sym} 940 2900 0 0 {name=l410 sig_type=std_logic lab=B1}
C {lab_pin.sym} 980 2950 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 2900 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2950 0 1 {name=l413 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 2900 0 0 {name=l414 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1260 2850 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 2900 0 1 {name=l416 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2850 0 1 {name=l417 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1500 2900 0 0 {name=l418 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1540 2950 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2900 0 1 {name=l420 sig_type=std_logic lab=VSS}
N 140 130 140 150 {}
N 140 70 140 50 {}
N 140 100 240 100 {}
N 420 130 420 150 {}
N 420 70 420 50 {}
N 420 100 520 100 {}
N 700 130 700 150 {}
N 700 70 700 50 {}
N 700 100 800 100 {}
N 980 70 980 50 {}
N 980 130 980 150 {}
N 980 100 1080 100 {}
N 1260 70 1260 50 {}
N 1260 130 1260 150 {}
N 1260 100 1360 100 {}
N 1540 70 1540 50 {}
N 1540 130 1540 150 {}
N 1540 100 1640 100 {}
N 1820 70 1820 50 {}
N 1820 130 1820 150 {}
N 1820 100 1920 100 {}
N 2100 70 2100 50 {}
N 2100 130 2100 150 {}
N 2100 100 2200 100 {}
N 140 330 140 350 {}
N 140 270 140 250 {}
N 140 300 240 300 {}
N 420 330 420 350 {}
N 420 270 420 250 {}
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
N 700 470 700 450 {}
N 700 530 700 550 {}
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
N 140 730 140 750 {}
N 140 670 140 650 {}
N 140 700 240 700 {}
N 420 730 420 750 {}
N 420 670 420 650 {}
N 420 700 520 700 {}
N 700 670 700 650 {}
N 700 730 700 750 {}
N 700 700 800 700 {}
N 980 670 980 650 {}
N 980 730 980 750 {}
N 980 700 1080 700 {}
N 1260 670 1260 650 {}
N 1260 730 1260 750 {}
N 1260 700 1360 700 {}
N 1540 670 1540 650 {}
N 1540 730 1540 750 {}
N 1540 700 1640 700 {}
N 140 930 140 950 {}
N 140 870 140 850 {}
N 140 900 240 900 {}
N 420 930 420 950 {}
N 420 870 420 850 {}
N 420 900 520 900 {}
N 700 870 700 850 {}
N 700 930 700 950 {}
N 700 900 800 900 {}
N 980 870 980 850 {}
N 980 930 980 950 {}
N 980 900 1080 900 {}
N 1260 870 1260 850 {}
N 1260 930 1260 950 {}
N 1260 900 1360 900 {}
N 1540 870 1540 850 {}
N 1540 930 1540 950 {}
N 1540 900 1640 900 {}
N 140 1130 140 1150 {}
N 140 1070 140 1050 {}
N 140 1100 240 1100 {}
N 420 1130 420 1150 {}
N 420 1070 420 1050 {}
N 420 1100 520 1100 {}
N 700 1070 700 1050 {}
N 700 1130 700 1150 {}
N 700 1100 800 1100 {}
N 980 1070 980 1050 {}
N 980 1130 980 1150 {}
N 980 1100 1080 1100 {}
N 1260 1070 1260 1050 {}
N 1260 1130 1260 1150 {}
N 1260 1100 1360 1100 {}
N 1540 1070 1540 1050 {}
N 1540 1130 1540 1150 {}
N 1540 1100 1640 1100 {}
N 140 1330 140 1350 {}
N 140 1270 140 1250 {}
N 140 1300 240 1300 {}
N 420 1330 420 1350 {}
N 420 1270 420 1250 {}
N 420 1300 520 1300 {}
N 700 1270 700 1250 {}
N 700 1330 700 1350 {}
N 700 1300 800 1300 {}
N 980 1270 980 1250 {}
N 980 1330 980 1350 {}
N 980 1300 1080 1300 {}
N 1260 1270 1260 1250 {}
N 1260 1330 1260 1350 {}
N 1260 1300 1360 1300 {}
N 1540 1270 1540 1250 {}
N 1540 1330 1540 1350 {}
N 1540 1300 1640 1300 {}
N 140 1530 140 1550 {}
N 140 1470 140 1450 {}
N 140 1500 240 1500 {}
N 420 1530 420 1550 {}
N 420 1470 420 1450 {}
N 420 1500 520 1500 {}
N 700 1470 700 1450 {}
N 700 1530 700 1550 {}
N 700 1500 800 1500 {}
N 980 1470 980 1450 {}
N 980 1530 980 1550 {}
N 980 1500 1080 1500 {}
N 1260 1470 1260 1450 {}
N 1260 1530 1260 1550 {}
N 1260 1500 1360 1500 {}
N 1540 1470 1540 1450 {}
N 1540 1530 1540 1550 {}
N 1540 1500 1640 1500 {}
N 140 1730 140 1750 {}
N 140 1670 140 1650 {}
N 140 1700 240 1700 {}
N 420 1730 420 1750 {}
N 420 1670 420 1650 {}
N 420 1700 520 1700 {}
N 700 1670 700 1650 {}
N 700 1730 700 1750 {}
N 700 1700 800 1700 {}
N 980 1670 980 1650 {}
N 980 1730 980 1750 {}
N 980 1700 1080 1700 {}
N 1260 1670 1260 1650 {}
N 1260 1730 1260 1750 {}
N 1260 1700 1360 1700 {}
N 1540 1670 1540 1650 {}
N 1540 1730 1540 1750 {}
N 1540 1700 1640 1700 {}
N 140 1930 140 1950 {}
N 140 1870 140 1850 {}
N 140 1900 240 1900 {}
N 420 1930 420 1950 {}
N 420 1870 420 1850 {}
N 420 1900 520 1900 {}
N 700 1870 700 1850 {}
N 700 1930 700 1950 {}
N 700 1900 800 1900 {}
N 980 1870 980 1850 {}
N 980 1930 980 1950 {}
N 980 1900 1080 1900 {}
N 1260 1870 1260 1850 {}
N 1260 1930 1260 1950 {}
N 1260 1900 1360 1900 {}
N 1540 1870 1540 1850 {}
N 1540 1930 1540 1950 {}
N 1540 1900 1640 1900 {}
N 140 2130 140 2150 {}
N 140 2070 140 2050 {}
N 140 2100 240 2100 {}
N 420 2130 420 2150 {}
N 420 2070 420 2050 {}
N 420 2100 520 2100 {}
N 700 2070 700 2050 {}
N 700 2130 700 2150 {}
N 700 2100 800 2100 {}
N 980 2070 980 2050 {}
N 980 2130 980 2150 {}
N 980 2100 1080 2100 {}
N 1260 2070 1260 2050 {}
N 1260 2130 1260 2150 {}
N 1260 2100 1360 2100 {}
N 1540 2070 1540 2050 {}
N 1540 2130 1540 2150 {}
N 1540 2100 1640 2100 {}
N 140 2270 140 2250 {}
N 140 2330 140 2350 {}
N 140 2300 240 2300 {}
N 420 2270 420 2250 {}
N 420 2330 420 2350 {}
N 420 2300 520 2300 {}
N 700 2330 700 2350 {}
N 700 2270 700 2250 {}
N 700 2300 800 2300 {}
N 980 2330 980 2350 {}
N 980 2270 980 2250 {}
N 980 2300 1080 2300 {}
N 1260 2270 1260 2250 {}
N 1260 2330 1260 2350 {}
N 1260 2300 1360 2300 {}
N 140 2470 140 2450 {}
N 140 2530 140 2550 {}
N 140 2500 240 2500 {}
N 420 2470 420 2450 {}
N 420 2530 420 2550 {}
N 420 2500 520 2500 {}
N 700 2470 700 2450 {}
N 700 2530 700 2550 {}
N 700 2500 800 2500 {}
N 980 2470 980 2450 {}
N 980 2530 980 2550 {}
N 980 2500 1080 2500 {}
N 1260 2470 1260 2450 {}
N 1260 2530 1260 2550 {}
N 1260 2500 1360 2500 {}
N 1540 2470 1540 2450 {}
N 1540 2530 1540 2550 {}
N 1540 2500 1640 2500 {}
N 1820 2470 1820 2450 {}
N 1820 2530 1820 2550 {}
N 1820 2500 1920 2500 {}
N 2100 2470 2100 2450 {}
N 2100 2530 2100 2550 {}
N 2100 2500 2200 2500 {}
N 2380 2470 2380 2450 {}
N 2380 2530 2380 2550 {}
N 2380 2500 2480 2500 {}
N 2660 2470 2660 2450 {}
N 2660 2530 2660 2550 {}
N 2660 2500 2760 2500 {}
N 2940 2470 2940 2450 {}
N 2940 2530 2940 2550 {}
N 2940 2500 3040 2500 {}
N 3220 2470 3220 2450 {}
N 3220 2530 3220 2550 {}
N 3220 2500 3320 2500 {}
N 3500 2470 3500 2450 {}
N 3500 2530 3500 2550 {}
N 3500 2500 3600 2500 {}
N 3780 2470 3780 2450 {}
N 3780 2530 3780 2550 {}
N 3780 2500 3880 2500 {}
N 4060 2470 4060 2450 {}
N 4060 2530 4060 2550 {}
N 4060 2500 4160 2500 {}
N 4340 2470 4340 2450 {}
N 4340 2530 4340 2550 {}
N 4340 2500 4440 2500 {}
N 4620 2470 4620 2450 {}
N 4620 2530 4620 2550 {}
N 4620 2500 4720 2500 {}
N 4900 2470 4900 2450 {}
N 4900 2530 4900 2550 {}
N 4900 2500 5000 2500 {}
N 5180 2470 5180 2450 {}
N 5180 2530 5180 2550 {}
N 5180 2500 5280 2500 {}
N 5460 2470 5460 2450 {}
N 5460 2530 5460 2550 {}
N 5460 2500 5560 2500 {}
N 5740 2470 5740 2450 {}
N 5740 2530 5740 2550 {}
N 5740 2500 5840 2500 {}
N 6020 2470 6020 2450 {}
N 6020 2530 6020 2550 {}
N 6020 2500 6120 2500 {}
N 6300 2470 6300 2450 {}
N 6300 2530 6300 2550 {}
N 6300 2500 6400 2500 {}
N 6580 2470 6580 2450 {}
N 6580 2530 6580 2550 {}
N 6580 2500 6680 2500 {}
N 140 2730 140 2750 {}
N 140 2670 140 2650 {}
N 140 2700 240 2700 {}
N 420 2670 420 2650 {}
N 420 2730 420 2750 {}
N 420 2700 520 2700 {}
N 140 2930 140 2950 {}
N 140 2870 140 2850 {}
N 140 2900 240 2900 {}
N 420 2870 420 2850 {}
N 420 2930 420 2950 {}
N 420 2900 520 2900 {}
N 700 2930 700 2950 {}
N 700 2870 700 2850 {}
N 700 2900 800 2900 {}
N 980 2870 980 2850 {}
N 980 2930 980 2950 {}
N 980 2900 1080 2900 {}
N 1260 2930 1260 2950 {}
N 1260 2870 1260 2850 {}
N 1260 2900 1360 2900 {}
N 1540 2870 1540 2850 {}
N 1540 2930 1540 2950 {}
N 1540 2900 1640 2900 {}
