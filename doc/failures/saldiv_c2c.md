# saldiv_c2c design failures

Every figure in these notes comes from ngspice runs of the schematic netlist (block benches and development decks), not from a layout.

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
