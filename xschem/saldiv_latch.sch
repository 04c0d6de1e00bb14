v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOADS} -40 -420 0 0 0.3 0.3 {}
T {about 1 kohm, the least that holds with the tail gates 100 mV toward hold on a hot die with low resistors} 160 -360 0 0 0.2 0.2 {}
T {TRACKING PAIR} -300 -180 0 0 0.3 0.3 {}
T {4 x 3 um fingers, the wider pair} -300 -150 0 0 0.2 0.2 {}
T {LATCH PAIR} 300 -180 0 0 0.3 0.3 {}
T {4 x 2.5 um, narrower than the tracking pair. Narrower still needs larger loads to hold, which slows the free run more than the pair's capacitance does} 300 -150 0 0 0.2 0.2 {}
T {TAILS} -40 100 0 0 0.3 0.3 {}
T {8 and 7 fingers of the 2 um by 0.25 um bias unit, L = 0.25 um against DIBL. The latch tail is the smaller, so its clocked mean current stays below the tracking tail's. Threshold sigma about 1.7 mV each, 0.3 ps at a 6.2 mV/ps clock} -40 130 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=DP}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=DN}
C {opin.sym} -600 -280 0 0 {name=p5 lab=QP}
C {opin.sym} -600 -250 0 0 {name=p6 lab=QN}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=CKT}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=CKL}
C {sky130_fd_pr/res_high_po.sym} 0 -360 0 0 {name=R1 W=2.85 L=7.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=QN}
C {lab_pin.sym} -20 -360 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -360 0 0 {name=R2 W=2.85 L=7.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -390 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 100 -330 0 0 {name=l5 lab=QP}
C {lab_pin.sym} 80 -360 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -90 0 0 {name=l7 lab=QN}
C {lab_pin.sym} -220 -60 0 0 {name=l8 lab=DP}
C {lab_pin.sym} -180 -30 0 0 {name=l9 lab=TAIL_TRK}
C {lab_pin.sym} -180 -60 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 -60 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -60 -90 0 0 {name=l11 lab=QP}
C {lab_pin.sym} -100 -60 0 0 {name=l12 lab=DN}
C {lab_pin.sym} -60 -30 0 0 {name=l13 lab=TAIL_TRK}
C {lab_pin.sym} -60 -60 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M3 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -90 0 0 {name=l15 lab=QN}
C {lab_pin.sym} 180 -60 0 0 {name=l16 lab=QP}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=TAIL_LAT}
C {lab_pin.sym} 220 -60 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -60 0 0 {name=M4 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -90 0 0 {name=l19 lab=QP}
C {lab_pin.sym} 300 -60 0 0 {name=l20 lab=QN}
C {lab_pin.sym} 340 -30 0 0 {name=l21 lab=TAIL_LAT}
C {lab_pin.sym} 340 -60 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 0 {name=M5 L=0.25 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 30 0 0 {name=l23 lab=TAIL_TRK}
C {lab_pin.sym} -160 60 0 0 {name=l24 lab=CKT}
C {lab_pin.sym} -120 90 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -120 60 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=M6 L=0.25 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 30 0 0 {name=l27 lab=TAIL_LAT}
C {lab_pin.sym} 240 60 0 0 {name=l28 lab=CKL}
C {lab_pin.sym} 280 90 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l30 lab=VSS}
