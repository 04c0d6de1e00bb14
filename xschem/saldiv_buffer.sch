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
T {1 pF, large against the input pair's gate} -300 -460 0 0 0.2 0.2 {}
T {30 kohm, off the VCO tank} -300 -180 0 0 0.2 0.2 {}
T {The input time constant is about 35 ns. VCM is up while EN is low, so the network has settled before enable.} -300 -155 0 0 0.2 0.2 {}
T {INPUT PAIR} 300 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 350 -430 0 0 {name=R1 W=2.85 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 -460 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 350 -400 0 1 {name=l16 lab=MIDN}
C {lab_pin.sym} 330 -430 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 550 -430 0 0 {name=R2 W=2.85 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -460 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 550 -400 0 1 {name=l19 lab=MIDP}
C {lab_pin.sym} 530 -430 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -300 0 0 {name=M1 W=36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.22 as=6.525 pd=38.32 ps=47.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 -330 0 1 {name=l21 lab=MIDN}
C {lab_pin.sym} 310 -300 0 0 {name=l22 lab=GP}
C {lab_pin.sym} 350 -270 0 1 {name=l23 lab=TAIL_IN}
C {lab_pin.sym} 350 -300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 530 -300 0 0 {name=M2 W=36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.22 as=6.525 pd=38.32 ps=47.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 550 -330 0 1 {name=l25 lab=MIDP}
C {lab_pin.sym} 510 -300 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 550 -270 0 1 {name=l27 lab=TAIL_IN}
C {lab_pin.sym} 550 -300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 -160 0 0 {name=M3 W=34 L=0.25 nf=17 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 -190 0 1 {name=l29 lab=TAIL_IN}
C {lab_pin.sym} 410 -160 0 0 {name=l30 lab=NB_BUF}
C {lab_pin.sym} 450 -130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 450 -160 0 1 {name=l32 lab=VSS}
T {Stays linear at 300 mVpp, so the MIMs after it block its offset.} 620 -320 0 0 0.2 0.2 {}
T {Small enough to need no neutralization for the input resistance.} 620 -295 0 0 0.2 0.2 {}
T {17 NB_BUF fingers} 480 -130 0 0 0.2 0.2 {}
T {INTERSTAGE COUPLING} 1000 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -400 0 0 {name=C9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -430 0 1 {name=l37 lab=LIMP}
C {lab_pin.sym} 1050 -370 0 1 {name=l38 lab=MIDP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l39 lab=LIMN}
C {lab_pin.sym} 1200 -370 0 1 {name=l40 lab=MIDN}
C {sky130_fd_pr/res_high_po.sym} 1050 -250 0 0 {name=R9 W=0.35 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -280 0 1 {name=l41 lab=VB_LIM}
C {lab_pin.sym} 1050 -220 0 1 {name=l42 lab=LIMP}
C {lab_pin.sym} 1030 -250 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -250 0 0 {name=R10 W=0.35 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -280 0 1 {name=l44 lab=VB_LIM}
C {lab_pin.sym} 1200 -220 0 1 {name=l45 lab=LIMN}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 lab=VSS}
T {250 fF, several times the limiting pair's gate} 1000 -480 0 0 0.2 0.2 {}
T {About 0.9 ns with high resistors and MIMs at 85 C} 1000 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -60 0 0 {name=R15 W=0.35 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -90 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1050 -30 0 1 {name=l52 lab=VB_LIM}
C {lab_pin.sym} 1030 -60 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1030 60 0 0 {name=M7 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1050 30 0 1 {name=l54 lab=VB_LIM}
C {lab_pin.sym} 1010 60 0 0 {name=l55 lab=NB_BUF}
C {lab_pin.sym} 1050 90 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1050 60 0 1 {name=l57 lab=VSS}
T {One NB_BUF finger holds the limiting gates 0.3 V under VDD.} 1100 20 0 0 0.2 0.2 {}
T {Tied to VDD, not VCM, so the tail keeps its headroom on the slow hot die.} 1100 45 0 0 0.2 0.2 {}
T {LIMITING PAIR} 1600 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1650 -430 0 0 {name=R11 W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -460 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1650 -400 0 1 {name=l61 lab=CLKB}
C {lab_pin.sym} 1630 -430 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1850 -430 0 0 {name=R12 W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 -460 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1850 -400 0 1 {name=l64 lab=CLK}
C {lab_pin.sym} 1830 -430 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1630 -300 0 0 {name=M4 W=25.2 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.654 as=4.872 pd=26.94 ps=35.92 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1650 -330 0 1 {name=l66 lab=CLKB}
C {lab_pin.sym} 1610 -300 0 0 {name=l67 lab=LIMP}
C {lab_pin.sym} 1650 -270 0 1 {name=l68 lab=TAIL_LIM}
C {lab_pin.sym} 1650 -300 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -300 0 0 {name=M5 W=25.2 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.654 as=4.872 pd=26.94 ps=35.92 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1850 -330 0 1 {name=l70 lab=CLK}
C {lab_pin.sym} 1810 -300 0 0 {name=l71 lab=LIMN}
C {lab_pin.sym} 1850 -270 0 1 {name=l72 lab=TAIL_LIM}
C {lab_pin.sym} 1850 -300 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1730 -160 0 0 {name=M6 W=62 L=0.25 nf=31 mult=1 model=nfet_01v8 spiceprefix=X
ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1750 -190 0 1 {name=l74 lab=TAIL_LIM}
C {lab_pin.sym} 1710 -160 0 0 {name=l75 lab=NB_BUF}
C {lab_pin.sym} 1750 -130 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1750 -160 0 1 {name=l77 lab=VSS}
T {The tail gates are most of its load, so its current sets the clock.} 1920 -320 0 0 0.2 0.2 {}
T {L = 0.15 keeps the input and drain capacitance low.} 1920 -295 0 0 0.2 0.2 {}
T {31 NB_BUF fingers} 1780 -130 0 0 0.2 0.2 {}
T {TAIL GATE COUPLING} 2300 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -400 0 0 {name=C3 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 -430 0 1 {name=l82 lab=CKTM}
C {lab_pin.sym} 2350 -370 0 1 {name=l83 lab=CLK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -400 0 0 {name=C4 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l84 lab=CKTS}
C {lab_pin.sym} 2500 -370 0 1 {name=l85 lab=CLKB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -400 0 0 {name=C5 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2650 -430 0 1 {name=l86 lab=CKLM}
C {lab_pin.sym} 2650 -370 0 1 {name=l87 lab=CLKB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=C6 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 1 {name=l88 lab=CKLS}
C {lab_pin.sym} 2800 -370 0 1 {name=l89 lab=CLK}
C {sky130_fd_pr/res_high_po.sym} 2350 -250 0 0 {name=R5 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2350 -280 0 1 {name=l90 lab=VB_TRK}
C {lab_pin.sym} 2350 -220 0 1 {name=l91 lab=CKTM}
C {lab_pin.sym} 2330 -250 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -250 0 0 {name=R6 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -280 0 1 {name=l93 lab=VB_TRK}
C {lab_pin.sym} 2500 -220 0 1 {name=l94 lab=CKTS}
C {lab_pin.sym} 2480 -250 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2650 -250 0 0 {name=R7 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2650 -280 0 1 {name=l96 lab=VB_LAT}
C {lab_pin.sym} 2650 -220 0 1 {name=l97 lab=CKLM}
C {lab_pin.sym} 2630 -250 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 -250 0 0 {name=R8 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -280 0 1 {name=l99 lab=VB_LAT}
C {lab_pin.sym} 2800 -220 0 1 {name=l100 lab=CKLS}
C {lab_pin.sym} 2780 -250 0 0 {name=l101 lab=VSS}
T {About three times the tail gate, and no larger, because the bias lines must charge them within 5 ns of EN.} 2300 -480 0 0 0.2 0.2 {}
T {1.5 kohm, under 0.5 ns with 1.5 times the tail gates at 85 C} 2300 -180 0 0 0.2 0.2 {}
