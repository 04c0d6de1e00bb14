v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VINP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=VINN}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=VCM}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=NB_BUF}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VB_TRK}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=VB_LAT}
C {opin.sym} -600 -80 0 0 {name=p9 lab=CKTM}
C {opin.sym} -600 -40 0 0 {name=p10 lab=CKLM}
C {opin.sym} -600 0 0 0 {name=p11 lab=CKTS}
C {opin.sym} -600 40 0 0 {name=p12 lab=CKLS}
T {INPUT COUPLING} -300 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -400 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 -430 0 1 {name=l1 lab=GP}
C {lab_pin.sym} -250 -370 0 1 {name=l2 lab=VINP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -400 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -430 0 1 {name=l3 lab=GN}
C {lab_pin.sym} -100 -370 0 1 {name=l4 lab=VINN}
C {sky130_fd_pr/res_high_po.sym} -250 -250 0 0 {name=R3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 -280 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} -250 -220 0 1 {name=l6 lab=GP}
C {lab_pin.sym} -270 -250 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 -250 0 0 {name=R4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -280 0 1 {name=l8 lab=VCM}
C {lab_pin.sym} -100 -220 0 1 {name=l9 lab=GN}
C {lab_pin.sym} -120 -250 0 0 {name=l10 lab=VSS}
T {Bottom plates (c1) face the drivers.} -300 -480 0 0 0.2 0.2 {}
T {1 pF against 0.15 pF of gate} -300 -460 0 0 0.2 0.2 {}
T {30 kohm, off the VCO tank} -300 -180 0 0 0.2 0.2 {}
T {The input time constant is about 35 ns. VCM is up while EN is low, so the network has settled before enable.} -300 -155 0 0 0.2 0.2 {}
C {devices/capa.sym} 30 -400 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 30 -430 0 1 {name=l11 lab=GP}
C {lab_pin.sym} 30 -370 0 1 {name=l12 lab=VSS}
C {devices/capa.sym} 130 -400 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 130 -430 0 1 {name=l13 lab=GN}
C {lab_pin.sym} 130 -370 0 1 {name=l14 lab=VSS}
T {30 um each} 20 -470 0 0 0.2 0.2 {}
T {LIMITING PAIR} 300 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 350 -430 0 0 {name=R1 W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 -460 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 350 -400 0 1 {name=l16 lab=CLKB}
C {lab_pin.sym} 330 -430 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 550 -430 0 0 {name=R2 W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -460 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 550 -400 0 1 {name=l19 lab=CLK}
C {lab_pin.sym} 530 -430 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -300 0 0 {name=M1 W=104 L=0.18 nf=26 mult=1 model=nfet_01v8 spiceprefix=X
ad=15.08 as=16.24 pd=111.54 ps=120.12 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 -330 0 1 {name=l21 lab=CLKB}
C {lab_pin.sym} 310 -300 0 0 {name=l22 lab=GP}
C {lab_pin.sym} 350 -270 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 350 -300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 530 -300 0 0 {name=M2 W=104 L=0.18 nf=26 mult=1 model=nfet_01v8 spiceprefix=X
ad=15.08 as=16.24 pd=111.54 ps=120.12 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 550 -330 0 1 {name=l25 lab=CLK}
C {lab_pin.sym} 510 -300 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 550 -270 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 550 -300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 -160 0 0 {name=M3 W=88 L=0.25 nf=44 mult=1 model=nfet_01v8 spiceprefix=X
ad=12.76 as=13.34 pd=100.76 ps=105.34 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 -190 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 410 -160 0 0 {name=l30 lab=NB_BUF}
C {lab_pin.sym} 450 -130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 450 -160 0 1 {name=l32 lab=VSS}
T {L = 0.18 doubles the output resistance of L = 0.15.} 620 -320 0 0 0.2 0.2 {}
T {Width keeps TAIL above 0.2 V at ss -40 C.} 620 -295 0 0 0.2 0.2 {}
T {44 NB_BUF fingers} 480 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -430 0 0 {name=CW3 m=1 value=4f}
C {lab_pin.sym} 700 -460 0 1 {name=l33 lab=CLK}
C {lab_pin.sym} 700 -400 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 800 -430 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 800 -460 0 1 {name=l35 lab=CLKB}
C {lab_pin.sym} 800 -400 0 1 {name=l36 lab=VSS}
T {40 um to the coupling caps} 680 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -200 0 0 {name=C7 model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -230 0 1 {name=l57 lab=GP}
C {lab_pin.sym} 650 -170 0 1 {name=l58 lab=CLK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -200 0 0 {name=C8 model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 1 {name=l59 lab=GN}
C {lab_pin.sym} 780 -170 0 1 {name=l60 lab=CLKB}
T {Cross-coupled caps cancel the Miller conductance of Cgd, which loaded the VCO.} 620 -270 0 0 0.2 0.2 {}
T {Sized just under Cgd at ss, so the input resistance stays positive at every corner.} 620 -250 0 0 0.2 0.2 {}
T {TAIL GATE COUPLING} 1000 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -400 0 0 {name=C3 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -430 0 1 {name=l37 lab=CKTM}
C {lab_pin.sym} 1050 -370 0 1 {name=l38 lab=CLK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C4 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l39 lab=CKTS}
C {lab_pin.sym} 1200 -370 0 1 {name=l40 lab=CLKB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -400 0 0 {name=C5 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -430 0 1 {name=l41 lab=CKLM}
C {lab_pin.sym} 1350 -370 0 1 {name=l42 lab=CLKB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=C6 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l43 lab=CKLS}
C {lab_pin.sym} 1500 -370 0 1 {name=l44 lab=CLK}
C {sky130_fd_pr/res_high_po.sym} 1050 -250 0 0 {name=R5 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -280 0 1 {name=l45 lab=VB_TRK}
C {lab_pin.sym} 1050 -220 0 1 {name=l46 lab=CKTM}
C {lab_pin.sym} 1030 -250 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -250 0 0 {name=R6 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -280 0 1 {name=l48 lab=VB_TRK}
C {lab_pin.sym} 1200 -220 0 1 {name=l49 lab=CKTS}
C {lab_pin.sym} 1180 -250 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 -250 0 0 {name=R7 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -280 0 1 {name=l51 lab=VB_LAT}
C {lab_pin.sym} 1350 -220 0 1 {name=l52 lab=CKLM}
C {lab_pin.sym} 1330 -250 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -250 0 0 {name=R8 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -280 0 1 {name=l54 lab=VB_LAT}
C {lab_pin.sym} 1500 -220 0 1 {name=l55 lab=CKLS}
C {lab_pin.sym} 1480 -250 0 0 {name=l56 lab=VSS}
T {Tracking caps are the smaller, because the latch tail gate is the larger load.} 1000 -480 0 0 0.2 0.2 {}
T {Corner above 240 MHz with the tail gate} 1000 -180 0 0 0.2 0.2 {}
