.subckt saldiv_buffer VDD VSS VINP VINN VCM NB_BUF VB_TRK VB_LAT CKTM CKLM CKTS CKLS
XC1 GP VINP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
XC2 GN VINN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
XR3 GP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=30 mult=1 m=1
XR4 GN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=30 mult=1 m=1
CW1 GP VSS 3f m=1
CW2 GN VSS 3f m=1
XR1 MIDN VDD VSS sky130_fd_pr__res_high_po w=2.85 l=13 mult=1 m=1
XR2 MIDP VDD VSS sky130_fd_pr__res_high_po w=2.85 l=13 mult=1 m=1
XM1 MIDN GP TAIL_IN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 MIDP GN TAIL_IN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM3 TAIL_IN NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=34 nf=17 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CW5 MIDP VSS 3f m=1
CW6 MIDN VSS 3f m=1
XC9 LIMP MIDP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 m=1
XC10 LIMN MIDN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 m=1
XR9 LIMP VB_LIM VSS sky130_fd_pr__res_high_po w=0.35 l=1.4 mult=1 m=1
XR10 LIMN VB_LIM VSS sky130_fd_pr__res_high_po w=0.35 l=1.4 mult=1 m=1
CW7 LIMP VSS 3f m=1
CW8 LIMN VSS 3f m=1
XR15 VB_LIM VDD VSS sky130_fd_pr__res_high_po w=0.35 l=4.4 mult=1 m=1
XM7 VB_LIM NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CW9 VB_LIM VSS 2f m=1
XR11 CLKB VDD VSS sky130_fd_pr__res_high_po w=2.85 l=7.2 mult=1 m=1
XR12 CLK VDD VSS sky130_fd_pr__res_high_po w=2.85 l=7.2 mult=1 m=1
XM4 CLKB LIMP TAIL_LIM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=25.2 nf=14 ad=3.654 as=4.176 pd=29.26 ps=33.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM5 CLK LIMN TAIL_LIM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=25.2 nf=14 ad=3.654 as=4.176 pd=29.26 ps=33.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM6 TAIL_LIM NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=62 nf=31 ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CW3 CLK VSS 6f m=1
CW4 CLKB VSS 6f m=1
XC3 CKTM CLK sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0 mf=1 m=1
XC4 CKTS CLKB sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0 mf=1 m=1
XC5 CKLM CLKB sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0 mf=1 m=1
XC6 CKLS CLK sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0 mf=1 m=1
XR5 CKTM VB_TRK VSS sky130_fd_pr__res_high_po w=0.69 l=2 mult=1 m=1
XR6 CKTS VB_TRK VSS sky130_fd_pr__res_high_po w=0.69 l=2 mult=1 m=1
XR7 CKLM VB_LAT VSS sky130_fd_pr__res_high_po w=0.69 l=2 mult=1 m=1
XR8 CKLS VB_LAT VSS sky130_fd_pr__res_high_po w=0.69 l=2 mult=1 m=1
.ends saldiv_buffer

.subckt saldiv_c2c VDD VSS EN NB_C2C INP INN LOP LON
XRL1 DN VDD VSS sky130_fd_pr__res_high_po w=1 l=3.2 mult=1 m=1
XRL2 DP VDD VSS sky130_fd_pr__res_high_po w=1 l=3.2 mult=1 m=1
CW1 DN VSS 2f m=1
CW2 DP VSS 2f m=1
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMT TAIL NB_C2C VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 mult=1 m=1
XMX1 DN DP TAILX VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 mult=1 m=1
XMX2 DP DN TAILX VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 mult=1 m=1
XMTX TAILX NB_C2C VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMTU TAIL EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMH VDRV ENB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=192 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5 nrd=0.00151042 nrs=0.00151042 sa=0 sb=0 sd=0 mult=1 m=1
XCCP GP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
XRFP GP AP VSS sky130_fd_pr__res_high_po w=0.35 l=6.27 mult=1 m=1
XMP1P AP GP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 mult=1 m=1
XMN1P AP GP FP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 mult=1 m=1
XMEP FP EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 mult=1 m=1
XMEAP AP EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMEFP FP EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMPDP LOP AP VDRV VDD sky130_fd_pr__pfet_01v8 l=0.15 w=22.5 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74 nrd=0.0128889 nrs=0.0128889 sa=0 sb=0 sd=0 mult=1 m=1
XMNDP LOP AP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XCCN GN DN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
XRFN GN AN VSS sky130_fd_pr__res_high_po w=0.35 l=6.27 mult=1 m=1
XMP1N AN GN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 mult=1 m=1
XMN1N AN GN FN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 mult=1 m=1
XMEN FN EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 mult=1 m=1
XMEAN AN EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMEFN FN EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMPDN LON AN VDRV VDD sky130_fd_pr__pfet_01v8 l=0.15 w=22.5 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74 nrd=0.0128889 nrs=0.0128889 sa=0 sb=0 sd=0 mult=1 m=1
XMNDN LON AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.ends saldiv_c2c
