# Testbench design failures

These notes keep the failures of the benches themselves, met while adding the noise bench and the LO figures of the divide bench. The model's fit benches have their own notes with the model.

## Supply current with EN low counted the reference

The first version of `supply_current_en_low` read about 10.01 uA at tt and ss 1.62 V 85 C (`signoff sim ... divide`, extracted core). The bench's 10 uA IREF source hung from the same VDD source whose current the measurement takes, so the figure was the reference plus about 10 nA (tt) to 22 nA (ss 1.62 V 85 C) of the divider's own leakage. The reference now has a supply source of its own in `benches/saldiv_bench.inc`, and the figure is printed in nA. This also takes 10 uA out of `idd_ma` and the other supply-current rows, which now hold the divider's VDD pin alone.

## Noise at a crossing that was not the crossing

`.noise` needs a DC operating point, and the master's output crossing is not one: at that instant the tracking pair is steered fully and its current charges the node capacitance. The first noise deck held the master outputs at their crossing values with voltage sources alone. The tails then settled 16 to 36 mV away from their values at the crossing, and the output noise read 1.5 dB higher (tt). A single differential current across the outputs, in place of the capacitor currents, left the output common mode 53 mV low. The bench now reads the currents that voltage sources need to hold IP, IN and both master tail nodes at their crossing values, then replaces those sources with current sources of the same values. It checks that every frozen node lands within 1 mV of the transient's value before it runs `.noise`.

## LO levels for the edge times

Each LO line overshoots its rail by about 90 mV just before it switches (tt and ss 1.62 V 85 C, extracted core). Levels taken from the peaks widened the 10 to 90 % swing by about 9 %. The rise and fall times now take each line's low and high levels from where it spends most of the cycle.
