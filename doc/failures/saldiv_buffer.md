# saldiv_buffer design failures

Every figure in these notes comes from ngspice runs of the buffer's schematic netlist, and the buffer bench holds no core. Figures from the divide bench say so, and the core in that bench is the extracted layout. Figures marked as coming from a development deck were taken from copies of the buffer or bias testbench with the stated change, run with the same `ngbehavior=hsa` setting as `signoff sim`, and no bench repeats them.

The buffer has two resistor-loaded NMOS stages on NB_BUF mirror fingers. The input pair (36 um per side, L = 0.15 um, 8 fingers, 2.85 by 13 um loads, 17 tail fingers) is AC coupled at its gates by 1 pF MIMs and biased from VCM through 30 kohm. It stays linear at 300 mVpp, and 11 um MIMs carry its outputs to the limiting pair, so its offset never reaches the clock. The limiting pair (25.2 um per side, L = 0.15 um, 6 fingers, 2.85 by 7.2 um loads, 31 tail fingers) has its gates at VB_LIM through 0.35 by 1.4 um resistors. VB_LIM sits about 0.3 V under VDD, set by one more NB_BUF finger through 0.35 by 4.4 um of res_high_po. The limiting pair drives the four tail gates through 8.0 um square MIMs, and each gate sits at its bias line through 0.69 by 2 um of res_high_po (1.5 kohm at tt). At tt each of the 49 NB_BUF fingers carries about 52 uA, so the limiting pair takes 1.60 mA and the input pair 0.88 mA.

## Results

The testbench takes VCM and the bias lines from `saldiv_bias`, holds EN high from the operating point, and drives the pins from a 50 ohm source on each side. The stand-in latch tails are the core's, 16 um in 8 fingers (tracking) and 14 um in 7 fingers (latch), both at L = 0.25 um. Clock figures are the fundamental on each tail gate over 20 input cycles. The slave's gates (CKTS, CKLS) agree with the master's within 0.3 mV in every run, so the table gives CKTM and CKLM. Headroom is the least Vds - Vdsat of the two buffer tails over the same cycles. The current is the buffer's own.

From `signoff sim signoff/saldiv.toml buffer --corner C --samples 0 --at vin=0.3,0.6,1.2` (the low-resistor corner from `signoff/saldiv_lowres.toml`), 4.96 GHz:

| Corner | Drive (Vpp) | Tracking gate (mV) | Latch gate (mV) | Headroom (mV) | Current (mA) |
|---|---|---|---|---|---|
| tt | 0.3 | 176.4 | 180.4 | 123.2 | 2.52 |
| tt | 0.6 | 230.0 | 235.2 | 124.9 | 2.53 |
| tt | 1.2 | 247.0 | 252.6 | 135.7 | 2.55 |
| ss 1.62 V -40 C | 0.3 | 186.3 | 190.1 | 137.6 | 2.26 |
| ss 1.62 V -40 C | 0.6 | 228.7 | 233.3 | 139.3 | 2.27 |
| ss 1.62 V -40 C | 1.2 | 242.5 | 247.5 | 151.1 | 2.30 |
| ss 1.62 V 85 C | 0.3 | 153.8 | 156.9 | 100.4 | 2.40 |
| ss 1.62 V 85 C | 0.6 | 210.6 | 214.9 | 92.6 | 2.42 |
| ss 1.62 V 85 C | 1.2 | 229.8 | 234.6 | 75.5 | 2.43 |
| ff 1.98 V -40 C | 0.3 | 194.2 | 199.0 | 143.7 | 2.57 |
| ff 1.98 V -40 C | 0.6 | 233.3 | 239.2 | 144.7 | 2.59 |
| ff 1.98 V -40 C | 1.2 | 246.4 | 252.6 | 153.5 | 2.61 |
| ss 1.62 V 85 C, low R | 0.3 | 131.4 | 134.6 | 62.0 | 2.43 |
| ss 1.62 V 85 C, low R | 0.6 | 189.3 | 193.9 | 64.2 | 2.45 |
| ss 1.62 V 85 C, low R | 1.2 | 215.0 | 220.3 | 76.4 | 2.48 |

Small-signal figures at the operating point from the same runs. The gain is from the pins to the limiting pair's outputs.

| Corner | Gain | Input R (kohm) | Input C (fF) |
|---|---|---|---|
| tt | 3.79 | 3.87 | 27.3 |
| ss 1.62 V -40 C | 4.19 | 3.88 | 27.5 |
| ss 1.62 V 85 C | 3.07 | 4.27 | 26.2 |
| ff 1.98 V -40 C | 4.76 | 3.39 | 29.0 |
| ss 1.62 V 85 C, low R | 2.73 | 4.57 | 26.0 |

At 4.80 GHz (`--at vin=0.3,1.2 --at fin=4.8e9`) every gate figure is 4 to 5 mV above the 4.96 GHz one, from 135.3 mV (low R, 300 mVpp) to 257.6 mV (tt, 1.2 Vpp). The master's tracking and latch clocks correlate at -0.990 to -0.999 in every run, and the slave's the same. The duty of the master's gate clock (duty_gate_pct) lies within 49.97 to 50.01 % in every run.

The bias testbench loads its lines with these networks (8 um MIMs at their high corner, 152 fF, the core's new tails) and with 49 buffer fingers. `signoff sim signoff/saldiv.toml bias --corner ss_1v62_m40 --samples 0` gives settle_ns = 3.97 against 5.

The divider with this buffer, from `signoff sim signoff/saldiv.toml divide --corner C --samples 0 --at vin=0.3` on the extracted core:

| Corner | Ratio | Settle (ns) | Phase error (deg) | Duty I, Q (%) | Divider current (mA) |
|---|---|---|---|---|---|
| tt | 2.0000 | 4.93 | 0.113 | 49.99, 50.00 | 8.24 |
| ss 1.62 V 85 C | 1.9999 | 6.04 | 0.109 | 50.00, 50.00 | 7.25 |
| ss 1.62 V -40 C | 1.9998 | 7.11 | 0.130 | 50.00, 49.97 | 6.67 |

`signoff sim signoff/saldiv.toml model_fit --corner tt --samples 0` (extracted core) fits the model to this clock with clock_trk_300mv_mv = 168.7 and clock_lat_300mv_mv = 160.3, a sensitivity of 6.8 mVpp and a phase sigma of 0.40 degree. With tests/faults/tracking_mims_tenth.patch applied to a copy of the tree, the same command gives clock_trk_300mv_mv = 11.9, so model_clock_amplitude_300mv catches it.

## Fixed

- **Limiting gates biased from VCM.** The first two-stage design took the limiting pair's gate bias from VCM, as the input pair does. The limiting pair runs at a higher current density than the input pair, and at ss 1.62 V 85 C with low resistors VCM is at its lowest, so the limiting tail came out of saturation (development deck). A centre tap on the input stage's outputs was worse at ss 1.62 V 85 C, because high resistors pull that common mode down. We now bias the limiting gates from VB_LIM, a fixed drop under VDD from one NB_BUF finger.
- **Limiting tail headroom at 1.2 Vpp.** With the limiting pair narrowed from 28 to 25.2 um its gate-source voltage rose, and its tail kept only 48.5 mV at ss 1.62 V 85 C and 1.2 Vpp (development deck). Shortening the VB_LIM resistor from 5 to 4.4 um lifts the gates and gives 75.5 mV there, with no change in the clock.
- **Interstage time constant.** The first interstage network used 0.35 by 8 um gate resistors (about 9 kohm), which with a 14 um MIM gave about 4 ns, against the 1 ns that every network starting at enable is held to. The MIM went to 11 um and the resistors to 0.35 by 1.4 um, about 0.9 ns with high resistors and MIMs at 85 C.
- **Bias lines slowed by the tail-gate MIMs.** Tail-gate MIMs of 11.5 and 13.4 um squares (0.27 and 0.37 pF) made the bias lines settle in 9.4 ns at ss 1.62 V -40 C in a copy of the bias testbench, against 5 ns, and raised the divider's settling at tt from 4.1 to 9.6 ns (divide bench, extracted core). At 8.0 um for all four (0.13 pF, 0.15 pF at the high MIM corner) the bias testbench gives 3.97 ns there. The tail-gate time constant is under 0.4 ns.
- **Duty at the buffer's pins.** The 20 fixed-seed samples of `signoff sim signoff/saldiv.toml buffer --corner tt --samples 20 --at vin=0.3` give a sigma of 0.77% for duty_pct, the duty of CLK over CLKB (48.67 to 51.37 %). Most of it is a DC offset between CLK and CLKB from the limiting pair's loads and devices, which the tail-gate MIMs block. The bench also prints duty_gate_pct, the duty of the master's tracking-gate clock over its latch-gate clock past the MIMs, whose sigma over the same samples is 0.042% (49.95 to 50.10 %), against the 0.28% that the buffer's share of the phase budget allows.

## Open

- **Clock below 200 mV at 300 mVpp.** The window of 200 to 300 mV on every tail gate holds at 600 mVpp and 1.2 Vpp at every corner but the low-resistor one (189.3 mV at 600 mVpp), and fails at 300 mVpp at every corner (131.4 to 199.0 mV). The top of the window has at least 47 mV to spare. What we tried, all at 300 mVpp with the core's new tails (development decks unless named):
  - The first two-stage cut (18 and 28 tail fingers, 28 um limiting pair with 2.85 by 6.5 um loads, 2.85 by 10 um input loads, 7.0 and 8.0 um tail-gate MIMs, 2.41 mA) gave 118.6 mV at the low-resistor corner and 161.2 mV at tt.
  - Single changes from that cut moved the low-resistor figure by 8% at most: 16 and 32 tail fingers 117 mV, cross-coupled 2 um neutralizing MIMs on the limiting pair 119 mV, tail-gate MIMs of 8 and 9 um 123 mV, 2.85 by 9 um limiting loads 122 mV, a 20 um limiting pair 120 mV, a 60 um input pair 115 mV, 2.85 by 14 um input loads 122 mV, and 34 limiting fingers 128 mV at 2.71 mA.
  - A bounded search of 60 runs, each moving two of the input pair's width, fingers and loads, the interstage MIM, the limiting pair's width, fingers and loads, the neutralizing MIM and the tail-gate MIMs, with at most 49 fingers and at most 9 um MIMs, found 134 mV at best. The design above is that point, rounded.
  - With the earlier, larger tail-gate MIMs, a third stage gave 111 mV at the low-resistor corner at 2.42 mA, and two stages at 3.23 mA gave 164 mV.
  - A CMOS driver, three AC-coupled self-biased inverters per side driving 2.5 to 3.5 um MIMs, gave 248 to 394 mV at tt and 600 mVpp for 2.0 to 2.4 mA, because its swing is the supply and not I/(omega C). At ss 1.62 V -40 C its chain hardly toggled at 4.96 GHz (under 5 mV at its output) and at the low-resistor corner it gave 44 to 62 mV, so we did not pursue it.

  The limiting pair's output is mostly capacitive at 4.96 GHz. At tt and 1.2 Vpp its 1.60 mA, fully switched, puts 247 mV on the tracking gates, so the network from CLK to one set of gates acts as about 130 fF. By our estimate the two tail gates with their wire take about 80 fF of that, and the pair's drains, the load resistors and wire about 35 fF. The kit's cap_mim_m3_1 model carries no plate parasitic, so which plate faces the limiting pair changes no simulated figure. A plate parasitic Cp costs Cp(1 + Cg/Cm) on the driver side and Cp(1 + C0/Cm) on the gate side, and with Cm at 133 fF and both C0 and Cg between 30 and 40 fF the two differ by under 10%, so the bottom plates stay on CLK and CLKB. The saturated clock at the low-resistor corner is 215 mV, just over the floor. At 300 mVpp there the input stage gives the limiting pair 217 mV differential amplitude, against about 420 mV at 1.2 Vpp, so the pair switches only part of its current and the clock is 61% of its saturated value. Reaching 200 mV there needs about twice the input stage's gain at 4.96 GHz (1.45 to about 2.8 from the pins to the limiting gates), which at its present load means about twice its 0.88 mA, and 10% more in the limiting pair for margin. That puts the buffer near 3.5 mA against the 2.6 mA it may take.
- **Tail gates 1.5 times the core's.** From `signoff sim ... buffer --samples 0 --at vin=0.3,1.2 --at wtrk=24 --at wlat=21` (tracking, latch in mV) the clock falls by 14%:

| Corner | 300 mVpp | 1.2 Vpp |
|---|---|---|
| tt | 151.2, 155.9 | 210.0, 216.5 |
| ss 1.62 V 85 C, low R | 113.7, 117.6 | 185.0, 191.3 |
- **Supply current.** The buffer draws 2.53 mA at tt and 600 mVpp, above the 2.5 mA of the plan's budget. The whole divider draws 8.24 mA at tt and 300 mVpp (divide bench), against the 7.2 mA aim, and the core's clocked mean current rises with the larger clock.
- **Phase over mismatch.** With the earlier sizing, the 20 fixed-seed samples of `signoff sim signoff/saldiv.toml divide --corner tt --samples 20 --at vin=0.3 --at ten=2e-9 --at tstop=1.8e-8` (extracted core, with the core and converters of this revision's start) gave a phase-error sigma of 0.86 degree and a worst sample of 3.26 degrees (sample 2), against the 3 degree row. The buffer's part, from the duty_gate_pct sigma at 1.8 degrees per percent, is about 0.07 degree, so the rest lies with the core's tails and pairs and the converters.

## Drawn buffer

`layout/saldiv_buffer.tcl` draws the buffer with the procedures of `layout/draw.tcl`, and every size in it is a named value at its top. The buffer's vertical axis is the cell's x = 0, and the four clock pins are mirror pairs about it at the x of the core's clock pins, so the buffer is placed under the core with the two axes on one line. The cell is 101.5 um wide and 54.4 um tall, and `signoff run signoff/saldiv_buffer.toml` prints saldiv_buffer.area_um2 = 5521.5. KLayout's and Magic's DRC report no error and LVS matches.

| Port | Edge | Layer | Place (um from the axis) |
|---|---|---|---|
| CKTM, CKLM, CKLS, CKTS | top | met3 | -9.69, -5.64, +5.64, +9.69 |
| VINP, VINN | left | met3 | 2.3 um apart, at the gap between the two input MIMs |
| VCM, VB_TRK, NB_BUF, VB_LAT | bottom | met3 | -26.4, -24.1, +0.62, +24.1 |
| VDD, VSS | rails | met1 | VDD over the loads, VSS under the tail row |

The layout is arranged as follows:
- The input pair is one island of 16 fingers of 4.5 um in the order aabb aabb bbaa bbaa, with a dummy at each end. The limiting pair is two islands of 6 fingers of 4.2 um (abbaab and its mirror), kept apart so that both drains see the same diffusion, with a dummy at each end. The input pair sits left of the limiting pair, each centred under its own loads.
- The pairs' drain and source strips keep li over their whole length but met1 only under the via to their own bus. Full met1 strips coupled every drain to the tail strips beside it and to the buses crossing it.
- All 49 NB_BUF fingers share one tail row under the pairs: 17 for the input tail and 31 for the limiting tail in one island, and M7 in an island of its own between dummies, because its drain cannot share a strip with the tails.
- R1 and R2, and R11 and R12, are each drawn between two dummies in one guard ring. The dummies' ends are tied to the ring.
- The tail-gate MIMs sit in one row above the loads, CKTM, CKLM, CKLS, CKTS from the left, the left pair mirrored onto the right pair. CLK and CLKB run as two parallel met2 buses of equal length, 1.5 um apart, and every MIM drops a met3 tab across both buses and takes its via from its own. R5 to R8 are one guard ring of six (dummy, CKTM, CKLM, CKLS, CKTS, dummy) on the axis above the MIMs, so the two mirror pairs of networks are equal.
- The input MIMs and R3 and R4 sit left of the rows, the interstage MIMs and R9, R10 and R15 right of them.

The buffer is in `signoff/saldiv.toml` with its layout key, so every bench there simulates its extraction. The buffer testbench now takes the tail headroom from two replica devices outside the buffer, sized as M3 and M6 from one `.param` set, whose gates follow NB_BUF and whose drains follow the buffer's tail nets through unity VCVS. Every inner net that the testbench probes (x1.clk, x1.clkb, x1.tail_in, x1.tail_lim) is in the extracted netlist. On the schematic buffer without its estimated wire loads, from `signoff sim signoff/saldiv.toml buffer --corner C --samples 0 --at vin=0.3,1.2` before the buffer had its layout key, the replicas give the following headroom against the devices' own operating point:

| Corner | 300 mVpp, old and new (mV) | 1.2 Vpp, old and new (mV) |
|---|---|---|
| tt | 123.247, 123.243 | 135.961, 135.961 |
| ss 1.62 V 85 C | 100.183, 101.561 | 74.215, 75.585 |
| ff 1.98 V -40 C | 143.656, 142.663 | 153.655, 152.673 |

The difference at ss 1.62 V 85 C is 1.4 mV, over the 1 mV we aimed for. It does not come from the bias. In copies of that run's deck a replica whose sizes are typed as numbers matches M3's Vdsat to 1e-15 V, while any size given as a parameter expression (even `l={0.25}`) moves Vdsat by about 0.5 mV a parameter away from 27 C in this kit's continuous models under ngspice. We keep the parameter set, so that the replicas follow one place.

### Extracted against schematic

From `signoff sim signoff/saldiv.toml buffer --corner C --samples 0 --at vin=0.3,1.2` at commit 7b9673b, with the buffer extracted (capacitance only). The schematic figures are those of the first table above, with the estimated wire loads.

| Corner | Drive (Vpp) | Tracking gate (mV) | Latch gate (mV) | Headroom (mV) | Current (mA) |
|---|---|---|---|---|---|
| tt | 0.3 | 107.3 (176.4) | 109.6 (180.4) | 124.4 (123.2) | 2.47 (2.52) |
| tt | 1.2 | 175.7 (247.0) | 179.8 (252.6) | 146.9 (135.7) | 2.51 (2.55) |
| ss 1.62 V 85 C | 0.3 | 88.1 (153.8) | 89.8 (156.9) | 105.1 (100.4) | 2.30 (2.40) |
| ss 1.62 V 85 C | 1.2 | 157.2 (229.8) | 160.6 (234.6) | 83.1 (75.5) | 2.33 (2.43) |
| ff 1.98 V -40 C | 0.3 | 129.1 (194.2) | 132.1 (199.0) | 144.4 (143.7) | 2.61 (2.57) |
| ff 1.98 V -40 C | 1.2 | 186.7 (246.4) | 191.2 (252.6) | 163.4 (153.5) | 2.66 (2.61) |

Schematic figures are in parentheses.

| Corner | Gain | Input R (kohm) | Input C (fF) | Antiphase, master and slave |
|---|---|---|---|---|
| tt | 2.24 (3.79) | 4.50 (3.87) | 38.6 (27.3) | -0.996 to -0.999 |
| ss 1.62 V 85 C | 1.72 (3.07) | 5.16 (4.27) | 37.8 (26.2) | -0.995 to -0.999 |
| ff 1.98 V -40 C | 3.03 (4.76) | 3.77 (3.39) | 39.8 (29.0) | -0.997 to -0.999 |

The slave's gates agree with the master's within 1.3 mV, duty_gate_pct lies within 49.98 to 50.03 % and duty_pct within 49.46 to 49.92 %. Input resistance and capacitance, headroom and antiphase hold. The gain fails at ss 1.62 V 85 C, and the clock at 1.2 Vpp fails its 200 mV floor at all three corners, which also fails the buffer's own row in `signoff/saldiv_buffer.toml`. `signoff sim signoff/saldiv.toml model_clock --corner C --samples 0` gives clock_trk_300mv_mv = 101.7 at tt (168.7 with the schematic buffer) and 83.7 at ss 1.62 V 85 C, so model_clock_amplitude_300mv (at least 100 mV) now fails at ss 1.62 V 85 C. We did not run it at ff 1.98 V -40 C. With the buffer and the core extracted, `signoff sim signoff/saldiv.toml divide --corner tt --samples 0 --at vin=0.3` gives a ratio of 2.0000, settle_ns = 5.31, phase_error_deg = 0.069, duty of 49.995 and 49.998 % and idd_ma = 8.39 (8.24 with the schematic buffer). The divide bench at the other corners and a whole `signoff run` of `signoff/saldiv.toml` have not been run with the buffer extracted. `signoff/saldiv_lowres.toml` gives the buffer no layout key, so it still simulates the schematic, which no longer carries estimated wire loads.

### Failures met while drawing

- **Via cuts lost off the grid.** LVS found VCM, GP and GN open at the resistors' ends. The vias there were centred on pad centres that fell between 5 nm grid points, and Magic wrote no cut for a via1 that had shrunk under its minimum. Via centres computed from measured pads are now put on a 10 nm grid.
- **GP shorted to GN.** A met2 filler along each spine, meant to join a gate line to the resistor's line beside it, ran the length of the spine and crossed the other net's line (LVS). It is now drawn only where the two lines lie within 1 um.
- **MIM plate spacing.** KLayout's capm.2b and capm.2b_a and Magic's capm.11 want 1.2 um between a MIM's bottom plate and any other plate or unrelated met3 (1.34 um from the capm edge in Magic). The spines, the bias risers and the limiting pair's risers now keep 1.3 um from every plate, and the tail-gate MIMs are 11.2 um apart centre to centre.

### Clock too weak after extraction

In the first layout the extraction put 24 to 44 fF on each of MIDP, MIDN, LIMP, LIMN, CLK and CLKB, against the 3 to 6 fF that the schematic estimated, and it gave 162.3 mV at tt and 1.2 Vpp and a gain of 2.05 (buffer bench, tt). Removing every extracted capacitor from a copy of that run's netlist gave 255.2 mV and a gain of 3.96, so the loss is capacitance, and no single net holds most of it: removing the capacitors of CLK and CLKB alone gave 205.9 mV, of MIDP and MIDN 183.8 mV, of LIMP and LIMN 179.3 mV. Both stages run near their 4.96 GHz poles, so each node's added capacitance takes amplitude at a fixed current. What we tried:
1. Layout. CLK and CLKB now run only between the inner edges of the outer MIMs, 26 um instead of 44 um, with their VDD shields removed and 1.5 um apart. The drain risers are 0.5 um wide instead of 0.8 um, the buses over the pairs 0.5 and 0.3 um wide, and C10 sits beside the rows, so the input stage's outputs rise about 10 um instead of 21 um. This gave 175.7 mV and a gain of 2.24 at tt. It is kept.
2. Layout. LIMP and LIMN spines 2 um apart instead of 0.8 um and the MIDP and MIDN lines 0.3 um wide left the clock at 175.6 mV. It was not kept.
3. Sizes, on copies of the extracted tt netlist at 1.2 Vpp: tail-gate MIMs of 9 um 179.9 mV, interstage MIMs of 13 um 178.2 mV, limiting loads of 5, 6 and 9 um 173.3, 175.8 and 163.8 mV, input loads of 10 and 16 um 175.0 and 175.5 mV, and 6 um limiting loads with 9 um MIMs 179.9 mV. None reaches 200 mV, and none was kept.
4. Sizes. A limiting tail of 40 fingers with its loads shortened to 5.55 um gave 194 mV at tt and 172 mV at ss 1.62 V 85 C at 1.2 Vpp for 0.43 mA more. It was not kept, because of the current.
5. Sizes. A limiting pair of 18 um in 10 fingers, in schematic and layout (LVS matches), gave 179.1 mV at tt and 161.3 mV at ss 1.62 V 85 C at 1.2 Vpp, 107.0 and 88.9 mV at 300 mVpp, and a gain of 1.71 at ss 1.62 V 85 C. Its tail kept only 47.4 mV of headroom there at 1.2 Vpp. Development copies of the tt deck gave 175.2 mV for 18 um and 170.6 mV for 14.4 um, so a narrower pair loses more drive than it saves capacitance. It was not kept.
6. Layout. The pairs' strips keep met1 only under their bus vias. CLK to TAIL_LIM fell from 5.7 to 3.0 fF and MIDN to TAIL_IN from 7.9 to 4.0 fF. At 1.2 Vpp this gave 182.4 mV at tt, 166.2 mV at ss 1.62 V 85 C and 178.6 mV at ss 1.62 V -40 C, and a gain of 1.88 at ss 1.62 V 85 C. It is kept.
7. Layout and schematic. The limiting pair in 10 fingers of 2.52 um gave 185.4 mV at tt and 169.4 mV at ss 1.62 V 85 C, and a gain of 1.94 there. It was kept until the next step.
8. Layout and schematic. The input pair in 8 fingers of 4.5 um and the limiting pair in 6 fingers of 4.2 um gave 191.6 mV at tt and 178.2 mV at ss 1.62 V 85 C, and a gain of 2.30 there. The rows are now narrower than their loads, so each pair is centred under its load ring with the rings kept apart (the first draw overlapped them and failed DRC). It is kept, with the figures below.
9. Layout and schematic. The input pair in 4 fingers and the limiting pair in 2 raised the rows to 9 and 12.6 um, which opened MIDP and MIDN (LVS) and broke a met3 area rule. It was not measured, because the gate resistance would be four times that of step 8.
10. Layout and schematic. The input pair in 8 fingers with the limiting pair in 10 gave 186.9 mV at tt, 171.4 mV at ss 1.62 V 85 C and a gain of 2.11 there. It was not kept.
11. Layout and schematic. The input pair in 12 fingers with the limiting pair in 6 gave 190.0 mV at tt, 176.2 mV at ss 1.62 V 85 C and a gain of 2.11 there. It was not kept.

Three layout changes were extracted but not simulated. Clock buses 3.0 um apart took CLK to CLKB only from 4.48 to 4.15 fF and added 0.5 fF to VSS, and 0.2 um limiting buses took CLK to TAIL_LIM from 5.74 to 5.59 fF. On the final layout, tail-gate lines of 0.2 um on met2 and 0.3 um on met4 took CKTM to VSS from 2.51 to 2.47 fF and CKTM to CKLM from 0.88 to 0.82 fF. None was kept.

On the MIM orientation, an extraction with the clock buses cut shows that each tail-gate MIM's bottom plate and tab carry 2.4 to 2.6 fF to VSS. Moving 2.5 fF a MIM from CLK and CLKB to the gates in a development copy of the tt deck at 1.2 Vpp gave 191.9 mV against 191.6 mV, so the bottom plates stay on CLK and CLKB. The interstage MIMs sit between nodes of similar capacitance and stay as they are.

The extraction holds capacitance only, so the gate resistance of the wider fingers is not simulated. With 48 ohm per square of poly and gates contacted at one end, we estimate about 120 ohm a side for the input pair and 150 ohm for the limiting pair (54 and 28 ohm with the earlier fingers). Series resistors of those values in a development copy of the tt deck at 1.2 Vpp give 187.7 mV (191.6 without) and a gain of 2.41 (2.70 without). The input pair's resistance takes most of the gain and the limiting pair's most of the clock. With the same resistors, 10 limiting fingers give 185.2 mV, so 6 fingers remain the better choice. The gain at ss 1.62 V 85 C has little margin once this is counted.

### Extracted buffer after the rework

From `signoff sim signoff/saldiv.toml buffer --corner C --samples 0 -j 1` at commit 96a15a3, with the buffer extracted and joined (capacitance only). The low-resistor corner is from `signoff/saldiv_lowres.toml`, which now simulates the extracted buffer too.

| Corner | Drive (Vpp) | Tracking gate (mV) | Latch gate (mV) | Headroom (mV) | Current (mA) |
|---|---|---|---|---|---|
| tt | 0.3 | 125.8 | 128.0 | 128.8 | 2.48 |
| tt | 1.2 | 191.6 | 195.2 | 147.1 | 2.52 |
| ss 1.62 V -40 C | 0.3 | 134.4 | 136.4 | 144.5 | 2.23 |
| ss 1.62 V -40 C | 1.2 | 188.2 | 191.3 | 165.6 | 2.26 |
| ss 1.62 V 85 C | 0.3 | 113.0 | 114.7 | 111.9 | 2.38 |
| ss 1.62 V 85 C | 1.2 | 178.2 | 181.5 | 93.3 | 2.41 |
| ff 1.98 V -40 C | 0.3 | 152.7 | 155.8 | 177.0 | 2.54 |
| ff 1.98 V -40 C | 1.2 | 196.4 | 200.4 | 191.5 | 2.58 |
| ss 1.62 V 85 C, low R | 0.3 | 98.9 | 100.9 | 62.2 | 2.40 |
| ss 1.62 V 85 C, low R | 1.2 | 168.5 | 172.0 | 83.9 | 2.45 |

| Corner | Gain | Input R (kohm) | Input C (fF) | Model clock at 300 mVpp (mV) |
|---|---|---|---|---|
| tt | 2.70 | 4.23 | 38.2 | 119.2 |
| ss 1.62 V -40 C | 3.00 | 4.13 | 38.6 | 127.0 |
| ss 1.62 V 85 C | 2.30 | 4.59 | 37.5 | 107.2 |
| ff 1.98 V -40 C | 3.99 | 3.22 | 39.8 | 144.5 |
| ss 1.62 V 85 C, low R | 2.10 | 4.85 | 37.2 | 93.9 |

The model clock is clock_trk_300mv_mv from `signoff sim signoff/saldiv.toml model_clock --corner C --samples 0 -j 1` (101.7 mV at tt and 83.7 mV at ss 1.62 V 85 C before the rework), and at the low-resistor corner from `signoff sim signoff/saldiv_lowres.toml model_fit --corner ss_1v62_85_rlow --samples 0 -j 1`, which has no model_clock bench. The master's clocks correlate at -0.989 to -0.999 and the slave's the same, the slave's gates agree with the master's within 2.1 mV, duty_gate_pct lies within 49.97 to 50.03 % and duty_pct within 49.53 to 49.94 %.

Gain, input resistance and capacitance, headroom and antiphase now hold at every corner, and the model clock at every corner but the low-resistor one (93.9 mV against 100). The clock at 1.2 Vpp still misses its 200 mV floor at every corner (168.5 to 196.4 mV), and at 300 mVpp (98.9 to 152.7 mV), a known miss. `signoff run signoff/saldiv_buffer.toml -j 2` passes DRC, LVS, extraction and its fault, and fails its row at ss 1.62 V 85 C with 176.5 mV (191.6 at tt and 202.7 at ff 1.98 V -40 C with low resistors and capacitors). At that last corner the buffer draws 2.68 mA at 1.2 Vpp, above the 2.6 mA it may take. `signoff sim signoff/saldiv.toml divide --corner tt --samples 0 -j 1` (buffer, core and converters extracted) gives a ratio of 2.0000 at every drive, phase errors of 0.032, 0.070 and 0.091 degree, settle_ns = 5.35 at 300 mVpp and idd_ma = 8.85, 8.97 and 9.06 at 300 mVpp, 600 mVpp and 1.2 Vpp. At commit 7b9673b the whole divider drew 8.39 mA at 300 mVpp. Since then the clock has grown, which raises the core's clocked current, and the converters' netlists have changed, so we have not split the rise between them. We did not run the divide bench at other corners.

What is left is node capacitance. In development copies of the tt deck at 1.2 Vpp on this extraction, removing CLK to CLKB (4.1 fF) gives 201.1 mV, CLK and CLKB to VSS (7.8 and 9.0 fF) 200.2 mV, MIDP and MIDN to VSS (7.2 fF) 198.2 mV and LIMP and LIMN to VSS (6.1 fF) 196.3 mV. Half of CLK to VSS is the two tail-gate MIMs' bottom plates. On the gate side, removing the 1.6 to 2.5 fF from each tail gate to VSS and the 0.9 fF between the master's two gates (and the slave's) gives 200.5 mV, so each femtofarad there costs more than on CLK. One more limiting tail finger gives 1.7 mV for 50 uA. The floor at ss 1.62 V 85 C with low resistors needs about a fifth more clock, which no single one of these reaches.

### Planted faults

| Fault | Patches | Check | Figure on a patched copy |
|---|---|---|---|
| buffer_tail_mims_swapped | layout | `signoff run signoff/saldiv_buffer.toml --only lvs` | LVS fails, CLK and CLKB wired differently |
| master_latch_clock_in_phase | layout and schematic | LVS matches, then `signoff sim signoff/saldiv.toml buffer --corner tt --samples 0 --at vin=0.3,1.2` | clock_corr_master = +0.9955 at 300 mVpp and 1.2 Vpp, against -0.5 |
| tracking_mims_tenth | layout and schematic | LVS matches, then `signoff sim signoff/saldiv.toml model_clock --corner tt --samples 0` | clock_trk_300mv_mv = 44.2, against 100 |

The tracking MIMs of the last fault are 2.5 um square, a tenth of their area, because the kit's smallest MIM is 2 um square and a 0.8 um slip cannot be drawn.

### Band at the slow corners

With the first cut of the drawn buffer, whose clock was the weakest, the locked band row missed at 300 mVpp: 1.99886 at ss 1.62 V 85 C and 4.80 GHz, and 1.99895 at ss 1.62 V -40 C and 4.88 GHz (`signoff sim signoff/saldiv.toml band --corner C` at 7a35a66). A ratio of 1.99886 over the last 16 output cycles is a drift of 0.018 input period, inside the lock test's 0.03, so those runs counted as locked while their phase was still moving. With the reworked buffer the row holds at every corner, at 1.99905 at worst (ss 1.62 V -40 C, 4.80 GHz, CI run of f2a2eb9), which is the thinnest margin of any locked row. No run length was changed.

