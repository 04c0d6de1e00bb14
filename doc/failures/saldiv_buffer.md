# saldiv_buffer design failures

Every figure in these notes comes from ngspice runs of the buffer's schematic netlist, not from a layout. The results table comes from the buffer bench in the last CI run, with the 6.0 and 6.3 um tail-gate MIMs. Figures marked as coming from a development deck were taken from copies of the buffer testbench with the stated change, and no bench repeats them.

The buffer is a resistor-loaded NMOS pair (L = 0.18 um, 104 um per side) on a 44-finger NB_BUF mirror. Each input is coupled by a 1 pF MIM and biased from VCM through 30 kohm of res_high_po. Two cross-coupled 19 fF MIMs (GP to CLK, GN to CLKB) cancel the Miller conductance of the pair. The outputs drive the four tail gates through MIMs of 6.0 um (tracking) and 6.3 um (latch) squares.

## Results

The testbench takes VCM and the bias lines from `saldiv_bias`, holds EN high from the operating point, and drives the pins from a 50 ohm source on each side. Input resistance and capacitance are the differential admittance at VINP and VINN from an AC analysis at the operating point. Headroom is Vds - Vdsat of the tail device (BSIM's vdsat) at the lowest point of 20 input cycles.

| Corner | Drive (Vpp) | Tracking gate (mV) | Latch gate (mV) | Gain | Input R (kohm) | Input C (fF) | Headroom (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.3 | 127.4 | 123.0 | 2.76 | 4.74 | 74.6 | 103.8 |
| tt | 1.2 | 255.0 | 246.3 | 2.76 | 4.74 | 74.6 | 124.3 |
| ss 1.62 V -40 C | 0.3 | 132.1 | 127.8 | 2.80 | 20.96 | 75.4 | 137.7 |
| ss 1.62 V -40 C | 1.2 | 240.3 | 232.9 | 2.80 | 20.96 | 75.4 | 159.7 |
| ss 1.62 V 85 C | 0.3 | 117.3 | 113.6 | 2.36 | 21.89 | 73.7 | 106.1 |
| ss 1.62 V 85 C | 1.2 | 234.7 | 227.7 | 2.36 | 21.89 | 73.7 | 121.9 |
| ff 1.98 V -40 C | 0.3 | 132.9 | 127.8 | 3.15 | 2.70 | 77.3 | 108.9 |
| ff 1.98 V -40 C | 1.2 | 244.7 | 235.6 | 3.15 | 2.70 | 77.3 | 127.8 |

With the whole divider (schematic core, with the first 5.4 and 5.7 um tail-gate MIMs) after the input repair:

| Run | Figure |
|---|---|
| `signoff sim signoff/saldiv.toml divide --corner ss_1v62_m40 --samples 0 --at vin=0.3` | settle 5.87 ns |
| `signoff sim signoff/saldiv.toml divide --corner ss_1v62_m40 --samples 0 --at vin=0.6` | settle 5.28 ns |
| `signoff sim signoff/saldiv.toml sensitivity --corner ss_1v62_85` | 92.5 mVpp |

The CI run since then covers every row with the final sizes.

## Fixed

- **Gain 2.4 at tt.** The first pair used L = 0.15 um, whose output resistance (about 1.3 kohm) was only a few times the load. We moved to L = 0.18 um, which halves gds, and raised the load to 640 ohm.
- **Tail-gate swing below 100 mV at 300 mVpp.** With the coupling set for 150 mV at 600 mVpp, the ff corner gave 82 mV at 300 mVpp because the pair is still linear at that drive. We raised the pair gain and the tail coupling ratio.
- **VCM pumped to 1.77 V in the testbench.** A VCO common-mode step at enable pushed charge through the input caps into VCM, which hung on 20 kohm and took tens of ns to recover. The testbench now keeps the VCO common mode at its final level.
- **The buffer loaded the VCO.** With the first design the pins presented 470 to 560 ohm and 83 to 99 fF differential at 4.96 GHz (development deck, AC at the operating point with the bias block). An LC tank at 5 GHz has a loss resistance of a few hundred ohm, so the divider took a large share of it. Most of the load was the 371 ohm bias resistors, sized for a 1 ns input time constant that this network does not need, because VCM is up while EN is low. We raised them to 30 kohm (W = 0.35 um, L = 30 um). The input time constant is now about 35 ns.
- **Miller conductance after the bias fix.** With 30 kohm the input resistance only rose to 1.1 kohm differential at ss 85 C. The output pole of the pair sits near 2 GHz, so at 4.96 GHz its gain is mostly imaginary and Cgd (about 24 fF) turns into a conductance of about 450 ohm a side at the gate. Shrinking the coupling caps alone raises the resistance only with the square of the divider ratio, and 2 kohm would have cost more than a quarter of the gate drive. We added cross-coupled MIM neutralization caps. They are sized just under Cgd at ss, because the MIM moves 11% against the MOS overlap over the corners and an over-neutralized pair shows a negative input conductance. The worst corner is then ff with low MIM, at 2.65 kohm. The coupling caps went from 26 um to 22 um squares (1.37 pF to 0.98 pF).
- **Gain lost to neutralization.** The neutralization caps load the outputs and took the gain at ss 85 C from 2.76 to 2.3 (development deck with the bias block). We added four tail fingers (40 to 44), which brings it back to 2.41 and the tt supply current to 2.13 to 2.22 mA. The drive at the pins also rose, because the input no longer loads the 50 ohm source, so the tail-gate swing at 300 mVpp is unchanged at ss 85 C and the swing at 1.2 Vpp fell by 10 to 25 mV.
- **Tail mirror at its saturation edge.** The first testbench put VCM at 1.10 V through 20 kohm at every corner and fed the lines from ideal 60 uA sources. The bias block gives VCM = 1.17 V at both ss corners, 1.12 V at tt and 1.07 V at ff, so the testbench was 70 mV low at ss and 27 mV high at ff. Its window also started while the stand-in VCM was still recovering from the enable kick through the input caps (20 kohm and 2.8 pF), which held the gates about 28 mV low. Together these gave the 17 mV we read at ss 85 C and 300 mVpp. The testbench now takes VCM and every line from `saldiv_bias`, and the headroom is 104 mV or more at every corner and drive.
- **Enable kick on the new input network.** When EN rises the pair's channel charge is drawn from the gates, and the 35 ns input time constant now sets the recovery. In a development deck at ss 1.62 V -40 C and 300 mVpp, with EN rising at 1 ns, VCM fell 33 mV (25 mV with the first network) and the gate common mode lagged it by about 15 mV. The headroom stayed above 100 mV, and the tail-gate swing had settled 6 ns after EN. The divider settles in 5.9 ns at that corner and drive.

- **Tail-gate clock below 100 mV on a hot die with low resistors.** A run of the block benches at crossed corners (`make crossed`, schematic) found the latch-tail clock at 300 mVpp at 96.9 mV at ss 1.62 V 85 C and 99.5 mV at ff 1.62 V 85 C, both with low resistors, before the input repair. Low loads cut the gain by 12% and heat cuts gm by 10%, and the MIMs and 3.9 kohm gate resistors at their low corner cut the coupling by 5%. The input repair left the gain lower still. We grew the tail-gate MIMs from 5.4 and 5.7 um to 6.0 and 6.3 um squares, which gives 102.7 to 106.7 mV at 300 mVpp at the hot low-resistor crossings and at most 271 mV at 1.2 Vpp at the high-supply cold ones (buffer bench at the crossings, schematic). Four more tail fingers (48) gave a further 5 mV of clock but took the tail headroom at ss 1.62 V 85 C with low resistors to 49.8 mV, because the pair's larger Vgs pulls the tail node down, so the tail stays at 44 fingers. The case is kept as rows of `signoff/saldiv_lowres.toml`.

## Open

- Tail headroom rests on VCM following the corner. With VCM held at 1.10 V at ss 1.62 V 85 C it would be 31 mV (development deck, ideal 60 uA lines). At ss 1.62 V 85 C with low resistors, where VCM is lower, it is 57 mV (development deck with the bias block).
- The input offset is unchanged, since the pair was not resized. It was 1.6 mV (sigma at the gates, 40 seeds at tt), about 0.74 degree against a 300 mVpp input, above the 0.46 degree share. We did not rerun it.
- At 3 GHz and 1.2 Vpp the tail-gate swing still exceeds 300 mV at tt (317 mV tracking, 307 mV latch). The other corners give 285 to 301 mV (`signoff sim ... buffer --at vin=1.2 --at fin=3e9`). The first design gave 336 mV at tt in the first testbench (development deck).
- VCM and REF recover from that enable step over hundreds of ns, with either input network, because the gate charge is drawn through the IREF leg. In the same development deck VB_TRK is 0.9% under its final value 9 ns after EN (0.7% with the first network). With the gates cut from VCM, VCM does not move and VB_TRK is within 0.1% by then.
