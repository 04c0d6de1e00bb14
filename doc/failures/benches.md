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

## Division judged on four output cycles

The band rows, the ratio rows of the divide bench and both transistor bisections (the sensitivity bench and the model bench's check) called a run dividing when the input frequency over the output frequency, taken over the last four output cycles, lay within 1.999 to 2.001. Four cycles span eight input periods, so the two edges that bound them need only differ by 0.8 ps at 4.96 GHz to move the ratio by 0.001. At ss 1.62 V -40 C the model's bisection called runs failures that divided with a period ripple of about 2 ps (1.9988 to 2.0016, in "saldiv model design failures", section Agreement at 4.96 GHz). Four cycles are also too few to tell a locked divider from a pulled one, which stays close to half the input frequency for many cycles between its slips.

We also found that the 14 ns band runs end before the divider's phase has settled. At ss 1.62 V 85 C the phase of LO I against the VCO relaxes with a time constant of about 2 ns after the settle figure, and the last edges of a 14 ns run still move by 0.1 to 0.4 ps a cycle. The 1.9991 of the band row at that corner in the CI run of fae70d8 is this relaxation, not a frequency error.

The measurement now judges lock over the last 16 output cycles after EN:
- The rising crossings of LO I are folded modulo one input period against the VCO's rising zero crossings, which lie at k/fin because the benches' VCO is a sine from t = 0. Their peak-to-peak spread must stay within 0.03 input period (6 ps at 4.96 GHz).
- Every cycle must span exactly two input periods. A slip of one input period leaves the folded phase where it was, so the cycles are counted.
- In every cycle the rising crossing of LO Q must follow that of I by 90 +-20 degrees.

The ratio rows take the ratio over the same 16 cycles. A run that fails the lock test prints no ratio, and its measurement exits non-zero with the reason. Both bisections call a run dividing when it passes the lock test, and the sensitivity bench logs the reason for every run that fails.

The runs that stopped at 14 ns were too short for 16 locked cycles, and every band run of that length fails the new test (0.058 to 0.283 input period of spread). The band runs now stop at 18 ns. At 17 ns the phase at ss 1.62 V 85 C still drifted 0.018 input period over the 16 cycles, which reads 1.9989. The 20 mismatch samples at 300 mVpp would pass the lock test from 12.5 to 14.25 ns, and three of them fail it at 14 ns. They now stop at 16 ns, which leaves about four cycles to spare. The divide bench keeps its 26 ns, which leave 16 locked cycles after a settle of up to about 14 ns. A divider that settles later than that fails the measurement, although the settle rows allow 20 ns. The sensitivity and model runs keep their 25 ns.

| Run | Length before | Length after | CPU time before | CPU time after |
|---|---|---|---|---|
| band, three frequencies, ss 1.62 V -40 C | 14 ns | 18 ns | 127 s | 166 s |
| band, three frequencies, ss 1.62 V 85 C | 14 ns | 18 ns | 139 s | 163 s |
| 20 mismatch samples at 300 mVpp, tt | 14 ns | 16 ns | about 38 s a sample | about 44 s a sample |

The CPU times are user plus system time from `/usr/bin/time` of `signoff sim signoff/saldiv.toml BENCH --corner X --samples 0 -j 1`, two runs at a time on the shared machine. The times of a mismatch sample come from the file times of its run within `signoff sim signoff/saldiv.toml divide --corner tt --samples 20 -j 2`, which took 2644 s in all for its 43 runs, and the figure at 14 ns is scaled from those at 16 and 26 ns. Scaled from these runs, the two changes add about 4 to 5 minutes of CPU time to a CI run (the band at five corners and 20 samples). The band at tt and ff 1.98 V -40 C and on the low-resistor die was not run at 18 ns.

We checked the change on the extracted core with the schematic bias, buffer and converters. "After" is `signoff sim signoff/saldiv.toml BENCH --corner X` at d262c65. "Before" is the four-cycle ratio of 6845e0b's measurement on the waveforms of 6845e0b's own runs for the band (14 ns) and on the same waveforms for the divide bench, and the CI run of fae70d8 for the sensitivity and the mismatch samples.

| Bench | Corner | Before | After | CPU time after |
|---|---|---|---|---|
| band, 4.80, 4.88 and 4.96 GHz | ss 1.62 V -40 C | 1.9997, 1.9997, 1.9996 (14 ns) | 1.9997 at all three, spread 0.004 to 0.005 | 166 s |
| band, 4.80, 4.88 and 4.96 GHz | ss 1.62 V 85 C | 1.9991, 1.9991, 1.9993 (14 ns) | 1.9994, 1.9994, 1.9993, spread 0.010 to 0.011 | 163 s |
| sensitivity | ss 1.62 V -40 C | 40 mVpp | 40 mVpp, the floor divides | 161 s (2 runs) |
| sensitivity | ff 1.98 V -40 C | 48.8 mVpp | 48.8 mVpp | 663 s (8 runs) |
| divide, 600 mVpp, 1.2 Vpp and 300 mVpp | tt | 2.0000 at all three | 2.0000 at all three, spread under 0.001 | 280 s |
| divide, 20 mismatch samples at 300 mVpp, worst I/Q phase error | tt | 2.121 deg, sample 6 (14 ns) | 2.120 deg, sample 6, spread 0.002 to 0.004 | 2644 s with the 20 samples at 600 mVpp (-j 2) |

Every run of the two sensitivity bisections got the same verdict from both tests. At ff 1.98 V -40 C the run at 40 mVpp fails the lock test with a slip (a cycle of 1.33 input periods at 19.07 ns). The sensitivity bench's floor of 40 mVpp divides at ss 1.62 V -40 C, so its bisection does not reach the drives where the ripple was seen. Two single runs there at 22.0 and 20.5 mVpp (the sensitivity bench's 25 ns deck on the corner files of its signoff run, at d262c65, 62 s each) divide with about 1.1 ps of edge ripple and a spread of 0.005 input period. Both read 1.9997 over 16 cycles and 1.9996 over four. The model bench, whose bisection reaches that region, was not run.

## CI back under its time aim

The lock test's longer band and mismatch runs add about 5 CPU minutes, and the model bench grew by its network fit and the buffer's and converters' mismatch decks. Three changes took more than that back:
- The model's own rows (its sensitivity, phase sigma, free run and latch width) moved from the model_fit bench onto the model bench, which printed the same figures before its transistor search, so each corner fits the model once instead of twice.
- The planted MIM fault reruns its row at every corner. Its row, the fitted tracking-tail clock at 300 mVpp, moved onto a bench that runs the clock fit alone (54 s of CPU at tt, against 259 s for the whole fit), and the faults step fell from 4.8 minutes to 64 s.
- The sensitivity search tries its 40 mVpp floor first, so one run settles it where the divider divides there, as it did at every locked corner in that run.

The CI run of fe04751 on a clean clone took 29.95 minutes, 3 s inside the aim. That margin is small against the spread between runs: an earlier CI run of an unchanged commit took 45.7 minutes on the same machine.

## The sweep's 300 mVpp points read as failed simulations

`make sweep` first read its points above 6 GHz from the band runs' `spec/values.csv`, which `signoff sim` leaves with no band record when `--at` sets the row's frequencies afresh. Every one of the 16 points was then written as a failed simulation, although the runs had ended and their measurement had printed a ratio or the reason for no lock. The reader now takes each point from its run's own measurement log, where a line `ratio = X` inside 1.999 to 2.001 divides, a refusal by the lock test fails, and anything else is a failed simulation, with tests for each case. The same runs, read again, divide at 300 mVpp up to 8.00 GHz at tt and 7.00 GHz at ss 1.62 V 85 C.

## Drawn blocks quadrupled the run time

With the buffer and both converters drawn, Magic's extraction gives every finger its own transistor: 135 in the buffer and 138 in each converter, against 7 and 23 in their schematics, and 82 in the core. One divide run at tt and 1.2 Vpp with all three blocks extracted took 9.0 minutes on its one thread, with five other simulations sharing the eight cores (`signoff sim signoff/saldiv.toml divide --corner tt` at fd37438, with the first cuts of both layouts), against about 2.2 minutes of CPU a run with the schematic buffer and converters (the datasheet's bench times at 533ed93). That would have put CI near two hours.

The models configurations now simulate each drawn cell from its own extraction with the fingers of each transistor joined into one device of the summed width and diffusion, with nf set to the finger count as the schematic draws it (`saldiv/merge.py`, built by `make extracted`, given to signoff as each cell's `extracted` netlist, which signoff matches against the schematic). Tied dummies are dropped, and every capacitor is kept. The same run then took 69 s of CPU (user time, `/usr/bin/time`), and printed a phase error of 0.020 deg, a rise of 57.8 ps and 9.00 mA. The core's latch hold at tt reads 491.196 mV on both forms of its extraction (the joined one in `signoff sim signoff/saldiv.toml hold --corner tt` at fd37438, Magic's own in the CI run of 947b118). The analog configurations of the drawn cells still judge Magic's own netlist, finger by finger.

The CI run of f2a2eb9, with the core, the buffer and both converters simulated that way, took 19.95 minutes on a clean clone, against 29.9 minutes for the CI run of 947b118, whose buffer and converters were schematics and whose core was simulated finger by finger.
