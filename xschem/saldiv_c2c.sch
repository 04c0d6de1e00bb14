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
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RL1 W=2 L=8.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=DN}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=RL2 W=2 L=8.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -630 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 200 -570 0 0 {name=l5 lab=DP}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=VSS}
T {RL about 1.6k, for more swing at ss -40 C on the same current.} 260 -680 0 0 0.2 0.2 {}
T {Drawn 2 um wide so that its own mismatch moves the delay less.} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 20 -370 0 0 {name=l12 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 20 -400 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M2 W=6 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 220 -370 0 0 {name=l16 lab=TAIL}
C {lab_pin.sym} 180 -400 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 220 -400 0 0 {name=l18 lab=VSS}
T {W kept small for the latch load, about 10 fF per side.} -20 -340 0 0 0.2 0.2 {}
T {One instance a side, so mismatch is drawn on the whole width.} -20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MT W=28 L=1 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.06 as=4.64 pd=32.06 ps=36.64 nrd=0.0103571 nrs=0.0103571 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -230 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 120 -170 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 80 -200 0 0 {name=l21 lab=NB_C2C}
C {lab_pin.sym} 120 -200 0 0 {name=l22 lab=VSS}
T {840 uA, 14/3 of MDC2C. L = 1 um because its threshold sets the swing} 160 -180 0 0 0.2 0.2 {}
T {and so the delay, which set most of the I/Q phase sigma at L = 0.25 um.} 160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MX1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -430 0 0 {name=l23 lab=DN}
C {lab_pin.sym} 620 -370 0 0 {name=l24 lab=TAILX}
C {lab_pin.sym} 580 -400 0 0 {name=l25 lab=DP}
C {lab_pin.sym} 620 -400 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MX2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 0 {name=l27 lab=DP}
C {lab_pin.sym} 820 -370 0 0 {name=l28 lab=TAILX}
C {lab_pin.sym} 780 -400 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 820 -400 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MTX W=6 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -230 0 0 {name=l31 lab=TAILX}
C {lab_pin.sym} 720 -170 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 680 -200 0 0 {name=l33 lab=NB_C2C}
C {lab_pin.sym} 720 -200 0 0 {name=l34 lab=VSS}
T {Cross pair on 180 uA raises the pair's gain,} 560 -340 0 0 0.2 0.2 {}
T {so the first stage sees a larger swing at ss -40 C.} 560 -320 0 0 0.2 0.2 {}
T {Its loop gain stays below one, with no hysteresis at any corner.} 560 -300 0 0 0.2 0.2 {}
T {120 uA of its tail moved to MT gave the first stage more swing.} 560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MTU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l36 lab=TAIL}
C {lab_pin.sym} 380 -100 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 420 -100 0 0 {name=l38 lab=VDD}
T {Holds the tail at VDD while EN is low, so the pair} 460 -140 0 0 0.2 0.2 {}
T {sources do not float near mid-rail.} 460 -120 0 0 0.2 0.2 {}
T {DRIVER SUPPLY SWITCH} -200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 20 390 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 20 360 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MH W=192 L=0.15 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad=27.84 as=29 pd=205.92 ps=214.5 nrd=0.00151042 nrs=0.00151042 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l48 lab=VDRV}
C {lab_pin.sym} 180 200 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 220 200 0 0 {name=l50 lab=VDD}
T {MH is off while EN is low and stacks with the off driver PMOS.} 100 420 0 0 0.2 0.2 {}
T {A lone 22.5 um PMOS would leak about 1.3 uA at ff 1.98 V 85 C.} 100 440 0 0 0.2 0.2 {}
T {It is shared by both lines, because only one line rises at a time,} 100 460 0 0 0.2 0.2 {}
T {and is wide so that the driver supply drops less than 50 mV.} 100 480 0 0 0.2 0.2 {}
T {LOP SIDE} 1000 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CCP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l51 lab=GP}
C {lab_pin.sym} 1000 -570 0 0 {name=l52 lab=DP}
C {sky130_fd_pr/res_high_po.sym} 1200 -620 0 0 {name=RFP W=0.69 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -650 0 0 {name=l53 lab=AP}
C {lab_pin.sym} 1200 -590 0 0 {name=l54 lab=GP}
C {lab_pin.sym} 1180 -620 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -660 0 0 {name=MP1P W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -690 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1420 -630 0 0 {name=l57 lab=AP}
C {lab_pin.sym} 1380 -660 0 0 {name=l58 lab=GP}
C {lab_pin.sym} 1420 -660 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MN1P W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -530 0 0 {name=l60 lab=AP}
C {lab_pin.sym} 1420 -470 0 0 {name=l61 lab=FP}
C {lab_pin.sym} 1380 -500 0 0 {name=l62 lab=GP}
C {lab_pin.sym} 1420 -500 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -340 0 0 {name=MEP W=24 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -370 0 0 {name=l64 lab=FP}
C {lab_pin.sym} 1420 -310 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1380 -340 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1420 -340 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -660 0 0 {name=MEAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -690 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1620 -630 0 0 {name=l69 lab=AP}
C {lab_pin.sym} 1580 -660 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1620 -660 0 0 {name=l71 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -340 0 0 {name=MEFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -370 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1620 -310 0 0 {name=l73 lab=FP}
C {lab_pin.sym} 1580 -340 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1620 -340 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -660 0 0 {name=MPDP W=22.5 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=28.74 ps=28.74 nrd=0.0128889 nrs=0.0128889 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -690 0 0 {name=l76 lab=VDRV}
C {lab_pin.sym} 1920 -630 0 0 {name=l77 lab=LOP}
C {lab_pin.sym} 1880 -660 0 0 {name=l78 lab=AP}
C {lab_pin.sym} 1920 -660 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=MNDP W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -530 0 0 {name=l80 lab=LOP}
C {lab_pin.sym} 1920 -470 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1880 -500 0 0 {name=l82 lab=AP}
C {lab_pin.sym} 1920 -500 0 0 {name=l83 lab=VSS}
T {c0 (top plate) on the inverter input} 870 -540 0 0 0.2 0.2 {}
T {CC 12 um square, about 300 fF, so less of the swing is lost on the first stage's gate.} 870 -520 0 0 0.2 0.2 {}
T {RF 0.69 um wide for its head and body mismatch, about 7.1k at tt.} 870 -500 0 0 0.2 0.2 {}
T {First stage is wide because it drives the driver directly} 1320 -240 0 0 0.2 0.2 {}
T {and its bias current sets the delay spread between I and Q copies.} 1320 -220 0 0 0.2 0.2 {}
T {F is pulled to VDD while EN is low to avoid a floating stack node.} 1320 -200 0 0 0.2 0.2 {}
T {MN1 went from 12 to 16 um once drawn, because the extracted AP edge} 1320 -180 0 0 0.2 0.2 {}
T {left the single-ended duty at 45 % at ss 1.62 V -40 C.} 1320 -160 0 0 0.2 0.2 {}
T {22.5 um with the header for the 10-90 % rise, 67.5 ps at worst (ss 85 C).} 1860 -760 0 0 0.2 0.2 {}
T {MND and MN1 set the single-ended duty at VDD/2.} 1860 -740 0 0 0.2 0.2 {}
T {LON SIDE} 1000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CCN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l84 lab=GN}
C {lab_pin.sym} 1000 130 0 0 {name=l85 lab=DN}
C {sky130_fd_pr/res_high_po.sym} 1200 80 0 0 {name=RFN W=0.69 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 50 0 0 {name=l86 lab=AN}
C {lab_pin.sym} 1200 110 0 0 {name=l87 lab=GN}
C {lab_pin.sym} 1180 80 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MP1N W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 10 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1420 70 0 0 {name=l90 lab=AN}
C {lab_pin.sym} 1380 40 0 0 {name=l91 lab=GN}
C {lab_pin.sym} 1420 40 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN1N W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 0 {name=l93 lab=AN}
C {lab_pin.sym} 1420 230 0 0 {name=l94 lab=FN}
C {lab_pin.sym} 1380 200 0 0 {name=l95 lab=GN}
C {lab_pin.sym} 1420 200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MEN W=24 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 0 {name=l97 lab=FN}
C {lab_pin.sym} 1420 390 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1380 360 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 1420 360 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 40 0 0 {name=MEAN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 10 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1620 70 0 0 {name=l102 lab=AN}
C {lab_pin.sym} 1580 40 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 1620 40 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MEFN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 330 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1620 390 0 0 {name=l106 lab=FN}
C {lab_pin.sym} 1580 360 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 1620 360 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 40 0 0 {name=MPDN W=22.5 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.915 as=3.915 pd=28.74 ps=28.74 nrd=0.0128889 nrs=0.0128889 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 10 0 0 {name=l109 lab=VDRV}
C {lab_pin.sym} 1920 70 0 0 {name=l110 lab=LON}
C {lab_pin.sym} 1880 40 0 0 {name=l111 lab=AN}
C {lab_pin.sym} 1920 40 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNDN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 170 0 0 {name=l113 lab=LON}
C {lab_pin.sym} 1920 230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l115 lab=AN}
C {lab_pin.sym} 1920 200 0 0 {name=l116 lab=VSS}
