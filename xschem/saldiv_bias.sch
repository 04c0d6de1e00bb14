v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -340 0 0 {name=p3 lab=IREF}
C {ipin.sym} -800 -310 0 0 {name=p4 lab=EN}
C {opin.sym} -800 -280 0 0 {name=p5 lab=VB_TRK}
C {opin.sym} -800 -250 0 0 {name=p6 lab=VB_LAT}
C {opin.sym} -800 -220 0 0 {name=p7 lab=NB_BUF}
C {opin.sym} -800 -190 0 0 {name=p8 lab=NB_C2C}
C {opin.sym} -800 -160 0 0 {name=p9 lab=VCM}
T {ENABLE} -600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -440 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 -410 0 0 {name=l1 lab=EN_N}
C {lab_pin.sym} -540 -470 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -580 -440 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -540 -440 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 -360 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 -390 0 0 {name=l5 lab=EN_N}
C {lab_pin.sym} -540 -330 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -580 -360 0 0 {name=l7 lab=EN}
C {lab_pin.sym} -540 -360 0 0 {name=l8 lab=VSS}
T {REFERENCE} -400 -520 0 0 0.3 0.3 {}
T {always on, because IREF flows while EN is low} -400 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -360 -440 0 0 {name=RCM W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -360 -470 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} -360 -410 0 0 {name=l10 lab=REF}
C {lab_pin.sym} -380 -440 0 0 {name=l11 lab=VSS}
T {26 kohm lifts the IREF pin to about 1.1 V, which is VCM} -330 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -260 -440 0 0 {name=RVCM W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -260 -470 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} -260 -410 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} -280 -440 0 0 {name=l14 lab=VSS}
T {VCM isolation, no DC current} -230 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -340 0 0 {name=MREFT L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -360 -370 0 0 {name=l15 lab=REF}
C {lab_pin.sym} -360 -310 0 0 {name=l16 lab=REF_MID}
C {lab_pin.sym} -400 -340 0 0 {name=l17 lab=REF}
C {lab_pin.sym} -360 -340 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -380 -260 0 0 {name=MREFB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -360 -290 0 0 {name=l19 lab=REF_MID}
C {lab_pin.sym} -360 -230 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -400 -260 0 0 {name=l21 lab=REF}
C {lab_pin.sym} -360 -260 0 0 {name=l22 lab=VSS}
T {self-cascoded diode, 10 uA} -340 -300 0 0 0.2 0.2 {}
T {EN-GATED COPY} -100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -420 0 0 {name=MCPS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -60 -450 0 0 {name=l23 lab=PGATE}
C {lab_pin.sym} -60 -390 0 0 {name=l24 lab=COPY_TOP}
C {lab_pin.sym} -100 -420 0 0 {name=l25 lab=EN}
C {lab_pin.sym} -60 -420 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 -340 0 0 {name=MCPT L=0.5 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -60 -370 0 0 {name=l27 lab=COPY_TOP}
C {lab_pin.sym} -60 -310 0 0 {name=l28 lab=COPY_MID}
C {lab_pin.sym} -100 -340 0 0 {name=l29 lab=REF}
C {lab_pin.sym} -60 -340 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 -260 0 0 {name=MCPB L=1 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -60 -290 0 0 {name=l31 lab=COPY_MID}
C {lab_pin.sym} -60 -230 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -100 -260 0 0 {name=l33 lab=REF}
C {lab_pin.sym} -60 -260 0 0 {name=l34 lab=VSS}
T {6 copies of the reference stack, 60 uA} -40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=MPD L=0.2 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -410 0 0 {name=l35 lab=PGATE}
C {lab_pin.sym} 120 -470 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 80 -440 0 0 {name=l37 lab=PGATE}
C {lab_pin.sym} 120 -440 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -410 0 0 {name=l39 lab=PGATE}
C {lab_pin.sym} 220 -470 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 180 -440 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 220 -440 0 0 {name=l42 lab=VDD}
T {parks PGATE at VDD while EN is low} 240 -470 0 0 0.2 0.2 {}
T {LINES} -600 -100 0 0 0.3 0.3 {}
T {each line is a diode of 2 um by 0.25 um fingers at 60 uA a finger} -600 -75 0 0 0.2 0.2 {}
T {tail lines carry two fingers, so the tail-gate networks charge in 5 ns} -600 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 0 0 0 {name=MPTRK L=0.2 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 30 0 0 {name=l43 lab=VB_TRK}
C {lab_pin.sym} -540 -30 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -580 0 0 0 {name=l45 lab=PGATE}
C {lab_pin.sym} -540 0 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 100 0 0 {name=MDTRK L=0.25 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 70 0 0 {name=l47 lab=VB_TRK}
C {lab_pin.sym} -540 130 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} -580 100 0 0 {name=l49 lab=VB_TRK}
C {lab_pin.sym} -540 100 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 100 0 0 {name=MZTRK L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -420 70 0 0 {name=l51 lab=VB_TRK}
C {lab_pin.sym} -420 130 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} -460 100 0 0 {name=l53 lab=EN_N}
C {lab_pin.sym} -420 100 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -260 0 0 0 {name=MPLAT L=0.2 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 30 0 0 {name=l55 lab=VB_LAT}
C {lab_pin.sym} -240 -30 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} -280 0 0 0 {name=l57 lab=PGATE}
C {lab_pin.sym} -240 0 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 100 0 0 {name=MDLAT L=0.25 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 70 0 0 {name=l59 lab=VB_LAT}
C {lab_pin.sym} -240 130 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -280 100 0 0 {name=l61 lab=VB_LAT}
C {lab_pin.sym} -240 100 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 100 0 0 {name=MZLAT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 70 0 0 {name=l63 lab=VB_LAT}
C {lab_pin.sym} -120 130 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} -160 100 0 0 {name=l65 lab=EN_N}
C {lab_pin.sym} -120 100 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPBUF L=0.2 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 30 0 0 {name=l67 lab=NB_BUF}
C {lab_pin.sym} 60 -30 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l69 lab=PGATE}
C {lab_pin.sym} 60 0 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 100 0 0 {name=MDBUF L=0.25 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 70 0 0 {name=l71 lab=NB_BUF}
C {lab_pin.sym} 60 130 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l73 lab=NB_BUF}
C {lab_pin.sym} 60 100 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MZBUF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 70 0 0 {name=l75 lab=NB_BUF}
C {lab_pin.sym} 180 130 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l77 lab=EN_N}
C {lab_pin.sym} 180 100 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPC2C L=0.2 W=2 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 30 0 0 {name=l79 lab=NB_C2C}
C {lab_pin.sym} 360 -30 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l81 lab=PGATE}
C {lab_pin.sym} 360 0 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 0 {name=MDC2C L=1 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 70 0 0 {name=l83 lab=NB_C2C}
C {lab_pin.sym} 360 130 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l85 lab=NB_C2C}
C {lab_pin.sym} 360 100 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MZC2C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 70 0 0 {name=l87 lab=NB_C2C}
C {lab_pin.sym} 480 130 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l89 lab=EN_N}
C {lab_pin.sym} 480 100 0 0 {name=l90 lab=VSS}
T {NB_C2C diode of three 2 um by 1 um fingers at 60 uA, the length of the converters' tails} 300 170 0 0 0.2 0.2 {}
T {The long tails put about 70 um2 of gate on the line, which needs 180 uA to settle within 5 ns} 300 190 0 0 0.2 0.2 {}
