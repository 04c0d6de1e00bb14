# Testbench design failures

These notes keep the failures of the benches themselves, met while adding the noise bench and the LO figures of the divide bench. The model's fit benches have their own notes with the model.

## Supply current with EN low counted the reference

The first version of `supply_current_en_low` read about 10.01 uA at tt and ss 1.62 V 85 C (`signoff sim ... divide`, extracted core). The bench's 10 uA IREF source hung from the same VDD source whose current the measurement takes, so the figure was the reference plus about 10 nA (tt) to 22 nA (ss 1.62 V 85 C) of the divider's own leakage. The reference now has a supply source of its own in `benches/saldiv_bench.inc`, and the figure is printed in nA. This also takes 10 uA out of `idd_ma` and the other supply-current rows, which now hold the divider's VDD pin alone.

## Noise at a crossing that was not the crossing

`.noise` needs a DC operating point, and the master's output crossing is not one: at that instant the tracking pair is steered fully and its current charges the node capacitance. The first noise deck held the master outputs at their crossing values with voltage sources alone. The tails then settled 16 to 36 mV away from their values at the crossing, and the output noise read 1.5 dB higher (tt). A single differential current across the outputs, in place of the capacitor currents, left the output common mode 53 mV low. The bench now reads the currents that voltage sources need to hold IP, IN and both master tail nodes at their crossing values, then replaces those sources with current sources of the same values. It checks that every frozen node lands within 1 mV of the transient's value before it runs `.noise`.

## LO levels for the edge times

Each LO line overshoots its rail by about 90 mV just before it switches (tt and ss 1.62 V 85 C, extracted core). Levels taken from the peaks widened the 10 to 90 % swing by about 9 %. The rise and fall times now take each line's low and high levels from where it spends most of the cycle.

## A pending row that named every configuration

The clock-amplitude rows of `signoff/saldiv.toml` and `signoff/saldiv_lowres.toml` were first listed once, as `saldiv*:spec:clock_amplitude_*`. The name pattern also matched `saldiv_core` and `saldiv_leak`, where no such row exists, and signoff failed both configurations because nothing failed under the row (CI run of aa770bd). The row is now listed once for each configuration that holds it.

## CI over its time aim

The first CI run of the rebalanced design took 37.8 minutes (aa770bd), with the divide bench's own runs already cut from 30 to 26 ns (EN at 2 ns, which still leaves room for a 20 ns settle and eight lock cycles) and the band runs from 25 to 18 ns. The divide, model and sensitivity benches run more transistor time than before: the larger buffer and converters add devices, the model's bisection takes five to seven runs a corner, and the sensitivity bisection eight at ff 1.98 V -40 C, where the divider needs 48.8 mVpp. The tails, band and 300 mVpp mismatch runs, whose rows judge a locked divider, were then cut to 14 ns, and `signoff/saldiv.toml` now takes all eight cores. We checked each cut with `signoff sim` before the next CI run: the tails bench at tt moved tail_spread_pct by 0.003 % and lat_over_trk by under 0.0001, the band at ss 1.62 V -40 C read 1.9996 to 1.9997, and the worst of the 20 samples at 300 mVpp moved from 2.116 to 2.121 degrees. The next CI run took 31.1 minutes (fae70d8), still over the 30-minute aim, which `signoff/pending` records.
