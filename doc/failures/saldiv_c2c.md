# saldiv_c2c design failures

Every figure in these notes comes from ngspice runs of the converter's schematic netlist (block benches and development decks). Where a note uses the divide bench, the core in it is the extracted layout.

The converter is an NMOS pair with resistor loads, AC coupled through MIM capacitors into two self-biased first stages and two identical inverter chains. The failures below were met while sizing it.

## Feedback switch rectified the bias

We first opened the self-bias with a transmission gate in series with the feedback resistor. At ss, 1.62 V and -40 C both devices of the gate had almost no overdrive near mid-rail, so the gate conducted only while the first inverter output was low. The input then settled 0.23 V below the output mean and the single-ended duty fell to 35%.

Fix: the resistor is tied directly from output to input, and the first stage is a NAND with EN. While EN is low its output is pulled to VDD and the input follows through the resistor, so no switch sits in the bias path.

## Floating stack node in the first stage

With the EN device at the bottom of the NAND stack, the node between the two nfets charged to about one threshold below VDD while disabled.

Fix: a small pfet driven by EN pulls that node to VDD while EN is low.

## Multi-finger devices were slower than expected

Sizes found with single-finger devices lost about 20 ps of delay and 0.2 mA of current once the wide devices were split into fingers of about 3 um, and the delay spread between copies grew by half. The kit model bins on finger width.

Fix: sizing was redone on the fingered netlist. The first inverter, the second inverter and the tail were widened until the spread met the estimate below at 1.67 mA.

## Delay spread between I and Q copies

The spread is set by the tail current and by the drive of the first two inverters, not by the pair. Threshold offsets of the pair and of later stages move rising and falling edges in opposite directions and mostly cancel in the mean phase. A 24-seed mismatch run at tt gave a sigma of 0.85 ps for the rising-edge delay difference between two copies and 0.59 ps for the mean-phase difference, against a share of 0.5 ps. Narrowing this further costs supply current roughly as the square of the reduction.

## Second inverter rectified a small first-stage swing

In the divide bench of the CI run before this change (4.96 GHz, 600 mVpp, extracted core with these converters) the single-ended duty of every LO line at VDD/2 was 52.1 % at tt, 51.3 % at ss 1.62 V 85 C and 52.4 % at ff 1.98 V -40 C, but 38.3 % at ss 1.62 V -40 C, where the lines rose in 80.5 ps. The differential duty stayed at 50.0 %, so both switches of a pair were off together for about a quarter of the period.

We first suspected that the NAND, which self-biases at its own threshold, and the second inverter switch at different levels. A DC sweep at ss 1.62 V -40 C put the two thresholds at 0.716 V and 0.720 V, which rules that out. The inner nets of the I converter in the divide run showed the cause. At that corner the first-stage output swung only from 0.45 to 0.97 V around its bias of 0.71 V, so the second inverter amplified rather than switched. Its NMOS, close to threshold, gained current faster above the bias than its PMOS did below it, and the second-stage output settled low (mean 0.61 V, 38 % above VDD/2). The later stages passed this on. At the warm corners the first stage swings more than 1.3 V and the effect is small.

Fix:
- RL goes from about 1.5 to 1.9 kohm (L 4.6 um). The pair swings more at the same tail current, and the first-stage output at ss 1.62 V -40 C now spans 0.41 to 1.02 V.
- MP2 goes from 8.8 to 11.2 um, so the second inverter pulls up about as hard as it pulls down on that swing.
- MP3 goes from 6.6 to 8 um and MN4 from 4 to 6.8 um, which bring the warm corners back towards 50 %. MP4 goes from 9 to 12 um for the rise.

Divide bench at 600 mVpp with the new converters, from `signoff sim signoff/saldiv.toml divide --corner C --samples 0` on the extracted core (the low-resistor case is a development deck made from the divide bench with the low resistor and capacitor models, because that configuration has no divide bench):

| Corner | Duty at VDD/2, least | Greatest | Rise | Fall | Supply |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 51.07 % | 51.08 % | 47.3 ps | 26.7 ps | 7.61 mA |
| ss, 1.62 V, -40 C | 50.60 % | 50.67 % | 59.3 ps | 31.1 ps | 6.13 mA |
| ss, 1.62 V, 85 C | 50.05 % | 50.07 % | 57.4 ps | 34.9 ps | 6.79 mA |
| ff, 1.98 V, -40 C | 51.57 % | 51.58 % | 40.1 ps | 21.2 ps | 8.96 mA |
| ss, 1.62 V, 85 C, low resistors | 50.26 % | 50.28 % | 57.3 ps | 35.0 ps | 6.61 mA |

The fix leans on the small-signal behaviour of the second inverter, so the single-ended duty still moves with the shape of the core's output at ss 1.62 V -40 C. At that corner it reads 49.4 % at 1.2 Vpp and 55.6 % at 300 mVpp (37.6 % and 41.6 % before). Note that at 300 mVpp both switches of a pair then conduct together for about 6 % of the period. At tt, ss 1.62 V 85 C and ff 1.98 V -40 C the lines stay within 49.8 to 51.7 % at both drives.

The converter's own bench draws 1.78 mA at tt (1.64 mA before), because the wider inverters switch more capacitance. The first stage and the tail are unchanged, and the bench delay moved from 138.7 to 141.3 ps at tt. The converter's own 24-seed mismatch run was not repeated. The divider's 20-sample rows in the CI run that followed gave 2.80 degrees at 600 mVpp and 3.34 degrees at 300 mVpp, against 2.82 and 3.37 degrees in the run before the change.
