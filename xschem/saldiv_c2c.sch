v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=NB_C2C}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p7 lab=LOP}
C {opin.sym} -400 -320 0 0 {name=p8 lab=LON}
T {INPUT PAIR} -200 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RL1 W=1 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=DN}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=RL2 W=1 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -630 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 200 -570 0 0 {name=l5 lab=DP}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=VSS}
T {RL about 1.9k, 0.9 V full swing} 260 -640 0 0 0.2 0.2 {}
C {capa.sym} 400 -600 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -630 0 0 {name=l7 lab=DN}
C {lab_pin.sym} 400 -570 0 0 {name=l8 lab=VSS}
C {capa.sym} 500 -600 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -630 0 0 {name=l9 lab=DP}
C {lab_pin.sym} 500 -570 0 0 {name=l10 lab=VSS}
T {20 um route to the coupling caps} 380 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 W=2 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 20 -370 0 0 {name=l12 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 20 -400 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M2 W=2 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 220 -370 0 0 {name=l16 lab=TAIL}
C {lab_pin.sym} 180 -400 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 220 -400 0 0 {name=l18 lab=VSS}
T {W kept small for the latch load, about 8 fF per side} -20 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MT W=2 L=0.25 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -230 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 120 -170 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 80 -200 0 0 {name=l21 lab=NB_C2C}
C {lab_pin.sym} 120 -200 0 0 {name=l22 lab=VSS}
T {8 units, 480 uA} 160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MTU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -170 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 420 -230 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 420 -200 0 0 {name=l26 lab=VDD}
T {Holds the tail at VDD while EN is low, so the pair} 460 -240 0 0 0.2 0.2 {}
T {sources do not float near mid-rail.} 460 -220 0 0 0.2 0.2 {}
T {LOP SIDE} 700 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -630 0 0 {name=l27 lab=GP}
C {lab_pin.sym} 700 -570 0 0 {name=l28 lab=DP}
C {sky130_fd_pr/res_high_po.sym} 900 -620 0 0 {name=RFP W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -650 0 0 {name=l29 lab=AP}
C {lab_pin.sym} 900 -590 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 880 -620 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -660 0 0 {name=MP1P W=17 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.465 as=3.6975 pd=18.16 ps=27.24 nrd=0.0171 nrs=0.0171 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -630 0 0 {name=l32 lab=AP}
C {lab_pin.sym} 1120 -690 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1080 -660 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1120 -660 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MN1P W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -530 0 0 {name=l36 lab=AP}
C {lab_pin.sym} 1120 -470 0 0 {name=l37 lab=FP}
C {lab_pin.sym} 1080 -500 0 0 {name=l38 lab=GP}
C {lab_pin.sym} 1120 -500 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -340 0 0 {name=MEP W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -370 0 0 {name=l40 lab=FP}
C {lab_pin.sym} 1120 -310 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1080 -340 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1120 -340 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -660 0 0 {name=MEAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -630 0 0 {name=l44 lab=AP}
C {lab_pin.sym} 1320 -690 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 -660 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1320 -660 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 0 {name=MEFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -310 0 0 {name=l48 lab=FP}
C {lab_pin.sym} 1320 -370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1280 -340 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1320 -340 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -660 0 0 {name=MP2P W=11.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.624 as=3.248 pd=11.78 ps=23.56 nrd=0.0259 nrs=0.0259 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 -630 0 0 {name=l52 lab=BP}
C {lab_pin.sym} 1570 -690 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1530 -660 0 0 {name=l54 lab=AP}
C {lab_pin.sym} 1570 -660 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -500 0 0 {name=MN2P W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 -530 0 0 {name=l56 lab=BP}
C {lab_pin.sym} 1570 -470 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1530 -500 0 0 {name=l58 lab=AP}
C {lab_pin.sym} 1570 -500 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -660 0 0 {name=MP3P W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -630 0 0 {name=l60 lab=CP}
C {lab_pin.sym} 1820 -690 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1780 -660 0 0 {name=l62 lab=BP}
C {lab_pin.sym} 1820 -660 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MN3P W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -530 0 0 {name=l64 lab=CP}
C {lab_pin.sym} 1820 -470 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1780 -500 0 0 {name=l66 lab=BP}
C {lab_pin.sym} 1820 -500 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -660 0 0 {name=MP4P W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 -630 0 0 {name=l68 lab=LOP}
C {lab_pin.sym} 2070 -690 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2030 -660 0 0 {name=l70 lab=CP}
C {lab_pin.sym} 2070 -660 0 0 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -500 0 0 {name=MN4P W=6.8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.986 as=1.972 pd=7.38 ps=14.76 nrd=0.0426 nrs=0.0426 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 -530 0 0 {name=l72 lab=LOP}
C {lab_pin.sym} 2070 -470 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2030 -500 0 0 {name=l74 lab=CP}
C {lab_pin.sym} 2070 -500 0 0 {name=l75 lab=VSS}
T {c0 (top plate) on the inverter input} 570 -550 0 0 0.2 0.2 {}
T {RF x CC is 0.7 ns, below 1 ns at ss} 840 -570 0 0 0.2 0.2 {}
T {First inverter is wide because its bias current} 1020 -260 0 0 0.2 0.2 {}
T {sets the delay spread between I and Q copies.} 1020 -240 0 0 0.2 0.2 {}
T {F is pulled to VDD while EN is low to avoid a floating stack node.} 1020 -220 0 0 0.2 0.2 {}
T {same stage count on both sides} 1550 -740 0 0 0.2 0.2 {}
T {MP2 is wide for its ratio. At ss -40 C the first stage swings only} 1480 -420 0 0 0.2 0.2 {}
T {about 0.6 V, and a balanced inverter on it pulls down harder than} 1480 -400 0 0 0.2 0.2 {}
T {it pulls up, which took the line duty at VDD/2 to 38 %.} 1480 -380 0 0 0.2 0.2 {}
T {MP3 and MN4 centre the line duty at the warm corners} 1760 -340 0 0 0.2 0.2 {}
T {12 um for a 60 ps rise at ss -40 C} 2000 -740 0 0 0.2 0.2 {}
T {LON SIDE} 700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l76 lab=GN}
C {lab_pin.sym} 700 130 0 0 {name=l77 lab=DN}
C {sky130_fd_pr/res_high_po.sym} 900 80 0 0 {name=RFN W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 50 0 0 {name=l78 lab=AN}
C {lab_pin.sym} 900 110 0 0 {name=l79 lab=GN}
C {lab_pin.sym} 880 80 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 0 {name=MP1N W=17 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.465 as=3.6975 pd=18.16 ps=27.24 nrd=0.0171 nrs=0.0171 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 0 {name=l81 lab=AN}
C {lab_pin.sym} 1120 10 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1080 40 0 0 {name=l83 lab=GN}
C {lab_pin.sym} 1120 40 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN1N W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 0 {name=l85 lab=AN}
C {lab_pin.sym} 1120 230 0 0 {name=l86 lab=FN}
C {lab_pin.sym} 1080 200 0 0 {name=l87 lab=GN}
C {lab_pin.sym} 1120 200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MEN W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 330 0 0 {name=l89 lab=FN}
C {lab_pin.sym} 1120 390 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1080 360 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 1120 360 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 40 0 0 {name=MEAN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 70 0 0 {name=l93 lab=AN}
C {lab_pin.sym} 1320 10 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1280 40 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 1320 40 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 360 0 0 {name=MEFN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 390 0 0 {name=l97 lab=FN}
C {lab_pin.sym} 1320 330 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1280 360 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 1320 360 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1550 40 0 0 {name=MP2N W=11.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.624 as=3.248 pd=11.78 ps=23.56 nrd=0.0259 nrs=0.0259 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 70 0 0 {name=l101 lab=BN}
C {lab_pin.sym} 1570 10 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1530 40 0 0 {name=l103 lab=AN}
C {lab_pin.sym} 1570 40 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1550 200 0 0 {name=MN2N W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1570 170 0 0 {name=l105 lab=BN}
C {lab_pin.sym} 1570 230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1530 200 0 0 {name=l107 lab=AN}
C {lab_pin.sym} 1570 200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 40 0 0 {name=MP3N W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 70 0 0 {name=l109 lab=CN}
C {lab_pin.sym} 1820 10 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1780 40 0 0 {name=l111 lab=BN}
C {lab_pin.sym} 1820 40 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN3N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l113 lab=CN}
C {lab_pin.sym} 1820 230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l115 lab=BN}
C {lab_pin.sym} 1820 200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 40 0 0 {name=MP4N W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 70 0 0 {name=l117 lab=LON}
C {lab_pin.sym} 2070 10 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2030 40 0 0 {name=l119 lab=CN}
C {lab_pin.sym} 2070 40 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 200 0 0 {name=MN4N W=6.8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.986 as=1.972 pd=7.38 ps=14.76 nrd=0.0426 nrs=0.0426 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 170 0 0 {name=l121 lab=LON}
C {lab_pin.sym} 2070 230 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2030 200 0 0 {name=l123 lab=CN}
C {lab_pin.sym} 2070 200 0 0 {name=l124 lab=VSS}
