# saldiv_buffer design failures

Every figure in these notes comes from ngspice runs of the schematic netlist (block benches and development decks), not from a layout.

The buffer is a resistor-loaded NMOS pair (L = 0.18 um, 104 um per side) on a 40-finger NB_BUF mirror, with MIM coupling at its inputs and at the four tail gates. These are the failures we met while sizing it, and the ones still open.

## Fixed

- **Gain 2.4 at tt.** The first pair used L = 0.15 um, whose output resistance (about 1.3 kohm) was only a few times the load. We moved to L = 0.18 um, which halves gds, and raised the load to 640 ohm. Gain at 4.96 GHz is now 3.3 at tt.
- **Tail-gate swing below 100 mV at 300 mVpp.** With the coupling set for 150 mV at 600 mVpp, the ff corner gave 82 mV at 300 mVpp because the pair is still linear at that drive. We raised the pair gain and the tail coupling ratio. The smallest swing is now 106 mV (ff, 300 mVpp), so the tt swing at 600 mVpp is about 190 mV rather than 150 mV.
- **Input time constant 1.5 ns.** A 760 ohm gate resistor with 1.8 pF of coupling was too slow. The coupling is now 1.4 pF with 371 ohm, and the input corner stays above 230 MHz at every corner.
- **VCM pumped to 1.77 V in the testbench.** A VCO common-mode step at enable pushed charge through the input caps into VCM, which hangs on 20 kohm and took tens of ns to recover. The testbench now keeps the VCO common mode and VCM at their final levels. Note that the real VCM line, on the IREF leg, will see the same kick from any VCO common-mode step.

## Open

The clock-amplitude figures below are from the block bench with the first tail sizes. The tail-gate MIMs were later changed to 5.4 um (tracking) and 5.7 um (latch) squares for the final 14 um and 18 um tails, which gave 121 to 277 mV over 300 mVpp to 1.2 Vpp at tt, ss 1.62 V -40 C and ff 1.98 V -40 C (signoff sim of the buffer bench, schematic).


- VCM carries about 3.2 pF (two 1.6 pF gate nodes through 371 ohm), which no EN-switched 60 uA leg can charge in 5 ns. The bias block now takes VCM from the IREF leg, which stays on while EN is low, so VCM no longer steps at enable (see the bias notes).
- The input offset is 1.6 mV (sigma at the gates, 40 seeds at tt), which is about 0.74 degree against a 300 mVpp input, above the 0.46 degree share. A larger pair would also load VCM further.
- At ss 1.62 V 85 C the tail mirror sits at its saturation edge (Vds - Vdsat about 2 mV). The 50 mV margin holds at ss -40 C (65 mV).
- At 3 GHz and 1.2 Vpp the tail-gate swing reaches about 325 mV, above the 300 mV limit.
