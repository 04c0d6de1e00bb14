# saldiv_buffer design failures

Every figure in these notes comes from ngspice runs of the buffer's schematic netlist, and the buffer bench holds no core. Figures from the divide bench say so, and the core in that bench is the extracted layout. Figures marked as coming from a development deck were taken from copies of the buffer or bias testbench with the stated change, run with the same `ngbehavior=hsa` setting as `signoff sim`, and no bench repeats them.

The buffer has two resistor-loaded NMOS stages on NB_BUF mirror fingers. The input pair (36 um per side, L = 0.15 um, 18 fingers, 2.85 by 10 um loads) is AC coupled at its gates by 1 pF MIMs and biased from VCM through 30 kohm. It stays linear at 300 mVpp, and 11 um MIMs carry its outputs to the limiting pair, so its offset never reaches the clock. The limiting pair (28 um per side, L = 0.15 um, 28 fingers, 2.85 by 6.5 um loads) has its gates at VB_LIM through 0.35 by 1.4 um resistors. VB_LIM sits about 0.3 V under VDD, set by one more NB_BUF finger through 0.35 by 5 um of res_high_po. The limiting pair drives the four tail gates through MIMs of 7.0 um (tracking) and 8.0 um (latch) squares, and each gate sits at its bias line through 0.69 by 2 um of res_high_po (1.5 kohm at tt).

## Results

The testbench takes VCM and the bias lines from `saldiv_bias`, holds EN high from the operating point, and drives the pins from a 50 ohm source on each side. The stand-in latch tails are 14 um (tracking) and 18 um (latch) at L = 0.25 um. Clock figures are the fundamental on each tail gate over 20 input cycles. The slave's gates (CKTS, CKLS) agree with the master's within 0.1 mV in every run, so the table gives CKTM and CKLM. Headroom is the least Vds - Vdsat of the two buffer tails over the same cycles. The current is the buffer's own.

From `signoff sim signoff/saldiv.toml buffer --corner C --samples 0 --at vin=0.3,0.6,1.2` (the low-resistor corner from `signoff/saldiv_lowres.toml`), 4.96 GHz:

| Corner | Drive (Vpp) | Tracking gate (mV) | Latch gate (mV) | Headroom (mV) | Current (mA) |
|---|---|---|---|---|---|
| tt | 0.3 | 163.6 | 166.3 | 124.4 | 2.41 |
| tt | 0.6 | 210.5 | 213.9 | 125.6 | 2.43 |
| tt | 1.2 | 227.4 | 231.1 | 135.5 | 2.45 |
| ss 1.62 V -40 C | 0.3 | 169.8 | 172.0 | 139.2 | 2.17 |
| ss 1.62 V -40 C | 0.6 | 205.2 | 207.8 | 140.8 | 2.19 |
| ss 1.62 V -40 C | 1.2 | 218.8 | 221.6 | 152.2 | 2.21 |
| ss 1.62 V 85 C | 0.3 | 147.9 | 149.8 | 101.8 | 2.31 |
| ss 1.62 V 85 C | 0.6 | 202.9 | 205.5 | 95.2 | 2.33 |
| ss 1.62 V 85 C | 1.2 | 224.1 | 227.0 | 82.0 | 2.36 |
| ff 1.98 V -40 C | 0.3 | 174.5 | 178.3 | 144.2 | 2.46 |
| ff 1.98 V -40 C | 0.6 | 205.3 | 209.8 | 145.1 | 2.47 |
| ff 1.98 V -40 C | 1.2 | 216.6 | 221.3 | 153.6 | 2.50 |
| ss 1.62 V 85 C, low R | 0.3 | 121.0 | 123.7 | 61.9 | 2.33 |
| ss 1.62 V 85 C, low R | 0.6 | 171.9 | 175.7 | 63.9 | 2.35 |
| ss 1.62 V 85 C, low R | 1.2 | 195.1 | 199.4 | 75.6 | 2.38 |

Small-signal figures at the operating point from the same runs. The gain is from the pins to the limiting pair's outputs.

| Corner | Gain | Input R (kohm) | Input C (fF) |
|---|---|---|---|
| tt | 3.72 | 4.05 | 27.5 |
| ss 1.62 V -40 C | 4.07 | 4.02 | 27.8 |
| ss 1.62 V 85 C | 3.08 | 4.41 | 26.4 |
| ff 1.98 V -40 C | 4.63 | 3.58 | 29.3 |
| ss 1.62 V 85 C, low R | 2.66 | 4.83 | 26.2 |

At 4.80 GHz (`--at vin=0.3,1.2 --at fin=4.8e9`) every gate figure is 3 to 6 mV above the 4.96 GHz one, from 124.4 mV (low R, 300 mVpp) to 235.8 mV (tt, 1.2 Vpp). The master's tracking and latch clocks correlate at -0.980 to -0.997 in every run, and the slave's the same.

The divider with this buffer, from `signoff sim signoff/saldiv.toml divide --corner C --samples 0 --at vin=0.3` on the extracted core:

| Corner | Ratio | Settle (ns) | Phase error (deg) | Duty I, Q (%) | Divider current (mA) |
|---|---|---|---|---|---|
| tt | 2.0000 | 4.32 | 0.105 | 49.99, 50.00 | 8.11 |
| ss 1.62 V 85 C | 2.0000 | 5.62 | 0.110 | 50.00, 50.00 | 7.16 |
| ss 1.62 V -40 C | 1.9998 | 6.51 | 0.151 | 49.99, 49.97 | 6.53 |

## Fixed

- **Limiting gates biased from VCM.** The first two-stage design took the limiting pair's gate bias from VCM, as the input pair does. The limiting pair runs at a higher current density than the input pair, and at ss 1.62 V 85 C with low resistors VCM is at its lowest, so the limiting tail came out of saturation (development deck). A centre tap on the input stage's outputs was worse at ss 1.62 V 85 C, because high resistors pull that common mode down. We now bias the limiting gates from VB_LIM, a fixed drop under VDD from one NB_BUF finger, which gives 61.9 mV of headroom or more at every corner and drive.
- **Interstage time constant.** The first interstage network used 0.35 by 8 um gate resistors (about 9 kohm), which with a 14 um MIM gave about 4 ns, against the 1 ns that every network starting at enable is held to. The MIM went to 11 um and the resistors to 0.35 by 1.4 um, about 0.9 ns with high resistors and MIMs at 85 C. Going from 1.6 to 1.4 um moved the clock by less than 1%.
- **Bias lines slowed by the tail-gate MIMs.** To keep the clock on a wider tail, the tail-gate MIMs first grew to 11.5 and 13.4 um squares (0.27 and 0.37 pF) on 0.69 by 2 um resistors. The bias lines then have to charge four times the old capacitance from their 50 uA legs. A copy of the bias testbench with these loads and 47 buffer fingers settled in 8.6 ns at tt and 9.4 ns at ss 1.62 V -40 C, against 5 ns, where the old loads give 3.1 ns. The divider's settling at tt and 300 mVpp rose from 4.1 ns (divide bench, extracted core, with the old buffer) to 9.6 ns. The MIMs are now 7.0 and 8.0 um squares (0.10 and 0.13 pF), which brings that copy to 3.1 ns at tt, 4.2 ns at ss 1.62 V -40 C and 3.8 ns at ss 1.62 V 85 C with the MIMs' high corner, and the divider to 4.3 ns at tt. It cost 7% of the clock. The 0.69 by 2 um resistors (1.5 kohm at tt, 1.7 kohm at ss 85 C) stay, because longer ones settle the lines more slowly, and the tail-gate time constant is under 0.5 ns.
- **Duty at the buffer's pins.** The 20 fixed-seed samples of `signoff sim signoff/saldiv.toml buffer --corner tt --samples 20 --at vin=0.3` give a sigma of 0.72% for duty_pct, the duty of CLK over CLKB (48.74 to 51.25 %). Most of it is a DC offset between CLK and CLKB from the limiting pair's loads and devices, which the tail-gate MIMs block. The bench now also prints duty_gate_pct, the duty of the master's tracking-gate clock over its latch-gate clock past the MIMs. Over the same samples its sigma is 0.041% (49.93 to 50.09 %), against the 0.28% that the buffer's share of the phase budget allows.

## Open

- **Clock below 200 mV at 300 mVpp.** The plan's window of 200 to 300 mV on every tail gate holds at 600 mVpp and 1.2 Vpp at every corner but the low-resistor one (171.9 mV at 600 mVpp, 195.1 mV at 1.2 Vpp), and fails at 300 mVpp at every corner (121.0 to 178.3 mV). The top of the window has at least 64 mV to spare. The tail gates are most of the limiting pair's load (an estimated 85 fF a side with today's tails), so a 250 mV clock needs nearly all of its 1.5 mA tail switched. At 300 mVpp the input stage gives the limiting pair about 250 mV differential at tt and 214 mV at the low-resistor corner, short of its switching voltage, so the pair is only partly switched and the clock follows the drive. At the 2.5 mA limit we found no split that reaches 200 mV. With the earlier 11.5 and 13.4 um tail-gate MIMs, moving fingers between the stages (16 and 30, 18 and 28, 20 and 26), the limiting pair's width from 20 to 36 um, its loads from 5 to 8.5 um, the tail-gate MIMs up by 15% and the interstage MIM to 13 um each moved the 300 mVpp clock at the low-resistor corner by 4% at most (development decks). With the same MIMs, a third stage, a small limiting pair between the interstage MIMs and the driver pair, gave a flatter clock (162 to 193 mV at tt from 300 mVpp to 1.2 Vpp) but 111 mV at the low-resistor corner at the same 2.42 mA. Two stages at 3.23 mA gave 164 mV there.
- **Tail gates 1.5 times today's.** From `signoff sim ... buffer --samples 0 --at wtrk=21 --at wlat=27` (tracking, latch in mV) the clock falls by 14 to 16%:

| Corner | 300 mVpp | 1.2 Vpp |
|---|---|---|
| tt | 139.0, 141.2 | 190.6, 193.5 |
| ss 1.62 V 85 C, low R | 104.2, 106.3 | 166.4, 169.8 |

- **Supply current.** The buffer draws 2.43 mA at tt and 600 mVpp against its 2.5 mA. The whole divider draws 8.11 mA at tt and 300 mVpp, against 7.40 mA with the old buffer in the same run and the 7.2 mA aim. The buffer adds 0.30 mA and the core's clocked mean current rises with the larger clock.
- The bias block's own testbench still loads its lines with the old tail-gate networks and 44 buffer fingers, so its settling row does not see the figures above.
- **Phase over mismatch.** The 20 fixed-seed samples of `signoff sim signoff/saldiv.toml divide --corner tt --samples 20 --at vin=0.3 --at ten=2e-9 --at tstop=1.8e-8` (extracted core, with the core and converters of this revision's start) give a phase-error sigma of 0.86 degree and a worst sample of 3.26 degrees (sample 2), against the 3 degree row. The buffer's part, from the duty_gate_pct sigma at 1.8 degrees per percent, is about 0.07 degree, so the rest lies with the core's tails and pairs and the converters.
