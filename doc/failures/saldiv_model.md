# saldiv model design failures

The model (`saldiv/model.py`) integrates the master and slave latches as tracking amplifiers and regenerative stages whose tail currents follow their tail-gate clocks. `benches/model.py` fits its parameters at each corner from two block benches. They run on the extracted core, with the schematic bias, buffer and converters:
- `benches/model_clock.inc` gives the tail-gate clocks against drive and frequency, with the latch outputs held. It also gives the whole divider's free-running period with no drive.
- `benches/model_pairs.inc` gives the tail and pair currents from DC sweeps and the tracking pole from an AC run.

The row model_agreement compares the model's least dividing drive at 4.96 GHz with a transistor bisection that the same bench runs. It stays on `signoff/pending`. Four attempts are recorded below, and the last one is kept.

## Agreement at 4.96 GHz

The CI run of the kept model (the fourth attempt below), with the final converters, gave these figures. The transistor figure is the least drive seen to divide, within 0.5 dB of the highest drive seen to fail below it.

| Corner | Model (mVpp) | Transistors (mVpp) | Fails at (mVpp) | Error (dB) |
|---|---|---|---|---|
| tt | 8.75 | 11.01 | 10.40 | 2.0 |
| ss 1.62 V -40 C | 12.73 | 21.37 | 20.18 | 4.5 |
| ss 1.62 V 85 C | 48.67 | 72.82 | 68.74 | 3.5 |
| ff 1.98 V -40 C | 44.31 | 49.72 | 46.93 | 1.0 |

The CI run before the converters changed gave 0.5, 14, 3.0 and 1.0 dB. Its 14 dB at ss 1.62 V -40 C came from the bisection's check. The transistor runs at 27.7, 43.9, 55.3 and 58.6 mVpp settled within 8.4 ns and divided with a period ripple of about 2 ps, which left the ratio over the last four output cycles at 1.9988 to 2.0016, just outside the 1.999 to 2.001 that the check asks for within its 25 ns run, so that bisection ended at 62.07 mVpp. With the final converters the same corner divides from 21.37 mVpp up in every run of the bisection. The check is fragile near the edge at ss 1.62 V 85 C too: one run failed at 67.29 mVpp where another divided at 67.24 mVpp.

The sweep (`make sweep`, `doc/sensitivity_sweep.csv`) puts the model 0 to 2.0 dB below the transistors from 3.00 to 5.00 GHz at tt and 3.0 to 6.0 dB below from 5.25 to 6.00 GHz. At ss 1.62 V 85 C it is 0 to 4.0 dB below over the whole range. It is furthest off just above the dip, where the curve is steepest (4.61 against 9.20 mVpp at 5.25 GHz, tt).

## First attempt: node capacitance from the tracking AC run

The node capacitance came from the pole of the master's tracking gain, measured with the latch tail off (65.7 fF a side at tt). With no clock the model then ran free at 2.70 GHz, against 2.56 GHz for the transistors. Its sensitivity was 21.62 mVpp at tt, against 11.48 mVpp for the transistors (5.5 dB, `signoff sim ... model --corner tt`). At ss 1.62 V 85 C it was 32.0 mVpp, where the transistors failed at 64 mVpp and divided at 90 mVpp (development decks). Near the free-running frequency the sensitivity falls steeply, so a 5 % error in that frequency costs several dB. The cause is the latch pair's capacitance while it conducts, which the AC run cannot see.

## Second attempt: capacitance from the core's free run

With no clock the model's loop is autonomous, so its period scales exactly with the node capacitance. The capacitance was scaled so that the model's free-running period matched that of the extracted core, with its tail gates held at their DC levels by sources. In the same step the clock fit changed. It had taken the peak-to-peak swing of the tail gates with the core running. But a running core kicks its own tail gates, by 36 mV (tracking) and 51 mV (latch) peak to peak at tt with no drive at all (development deck). So the fit now holds the latch outputs, so that the tail gates carry the buffer's drive alone, and takes the fundamental by least squares.

The model then sat below the transistors: 6.21 against 11.48 mVpp at tt (5.3 dB) and 53.45 against 71.28 mVpp at ss 1.62 V 85 C (2.5 dB), from `signoff sim` runs of the model bench. A sweep of that version at tt put the model 1.5 to 3.0 dB low from 3.00 to 4.75 GHz and 1.0 to 2.5 dB low from 5.25 to 6.00 GHz. The gap was largest at 4.96 GHz, on the steep side of the dip near the free-running frequency.

## Third attempt: kickback on the tail gates

Development decks located the remaining gap. The extracted core was driven by ideal sine sources on its four tail gates, at the fitted levels, and locked at 4 mV of tail-gate amplitude but not at 3 mV (tt). The model with the same ideal clocks locks at 3.2 mV, so the latch model agrees with the core within about 2 dB. With 400 ohm in series with each ideal source the core needed 6 mV instead of 4 mV, although its gates then moved by only 3 mV peak to peak. In the whole divider the core's own kick reaches the gates through the buffer's outputs, which swing 35 mV in common mode, as well as through each tail's own drain, so no single tail node explains it.

The attempt added a kick term to each tail gate. It was proportional to the magnitudes of the master and slave outputs, with the coefficients regressed from a free run of the whole divider. They explained 73 % of the tracking gate's swing and 84 % of the latch gate's. The model's sensitivity at tt fell to 5.4 mVpp, further from the transistors (6.6 dB), so the term was not kept. A regression on all four tail-node voltages explained 95 to 98 % of the gates' swing, but its coefficients alternate in sign between strongly correlated nodes, so it does not identify the network either.

## Fourth attempt, kept: capacitance from the whole divider's free run

The free run moved into the clock bench, where the whole divider runs with the buffer in place, no drive and its latch outputs let go. This free-running frequency includes the buffer's loading and kick, and is 1 % above the core's with ideal gate sources (2.571 against 2.546 GHz at tt). Before the CI run it put the model at 11.03 against 11.48 mVpp at tt (0.4 dB) and 47.6 against 71.28 mVpp at ss 1.62 V 85 C (3.5 dB), from `signoff sim` runs of the model_fit bench against the transistor figures of the earlier attempts.

## Where this leaves the model

The model follows the transistors' free-running frequency, tracking gain and time constant, clock fits and the shape of the sensitivity curve. Away from its minimum it asks for less drive than the transistors, by a factor of about 1.2 to 1.5. The 400 ohm case suggests why: the core's kick on its own tail gates, through the impedance of the gate networks, pulls the divider toward its own frequency, and the model has no gate network. A fix needs the tail-gate networks (the buffer's outputs, the coupling capacitors and the bias resistors) in the model, driven by modelled tail-node voltages. That is not built.

## Phase sigma of the buffer and the converters

The model's phase sigma covers the core's tails and pairs only. `saldiv/spread.py` adds the buffer's and the converters' shares from the kit's threshold mismatch of nfet_01v8 and pfet_01v8 and its body and head mismatch of res_high_po, each device moved by one step in a block bench (`benches/model_spread_buffer.inc`, `benches/model_spread_c2c.inc`). The buffer is loaded by stand-ins of the core's four tails, as in the buffer bench, and its share is 180 degrees per unit of clock duty at the tail gates. Each converter is loaded by its switch quad and driven by a limited sine of 0.5 V through 400 ohm, and its share is sqrt(2) times one copy's sigma of the mean of its rising and falling delays. Left out are MIM mismatch, the bias block, the buffer's tails and the resistors that carry no DC current, and the converter's devices that are off while EN is high.

The figures below are schematic figures from `python3 -m saldiv.spread`, run as a command bench through `signoff sim` at 36491de, at 600 mVpp and 4.96 GHz. The core's share is the model_phase_sigma row of the CI run of fae70d8, and the last column adds the three in quadrature.

| Corner | Buffer (deg) | Converters (deg) | One converter (ps) | Core, model (deg) | Whole divider (deg) |
|---|---|---|---|---|---|
| tt | 0.165 | 0.662 | 0.524 | 0.404 | 0.79 |
| ss 1.62 V -40 C | 0.169 | 1.350 | 1.069 | 0.422 | 1.43 |
| ss 1.62 V 85 C | 0.170 | 0.727 | 0.576 | 0.438 | 0.87 |
| ff 1.98 V -40 C | 0.173 | 0.622 | 0.492 | 0.386 | 0.75 |

At tt the whole divider's 0.79 degree sits beside the rms of 0.88 degree of the 20 mismatch samples of the same CI run (extracted core). An rms of 20 samples is uncertain by about 16 %. The two decks take 24 to 29 s of CPU a corner, user plus system time of the whole `signoff sim` run from `/usr/bin/time`, two runs side by side.

Once joined, the row's 0.8 degree will be missed at both slow corners. The converters carry most of the sigma:
- At ss 1.62 V -40 C the input pair's tail (MT, 24/0.25 um) gives 1.13 degrees alone. Its threshold sets the pair's current and so the swing that reaches the self-biased inverters, and at this corner their delay follows that swing steeply.
- The feedback resistors of the first inverters (RFP, RFN) give 0.22 to 0.27 degree each at every corner.
- In the buffer, the limiting pair (M4, M5) gives 0.10 to 0.11 degree each. The first pair (M1, M2) still gives 0.04 to 0.07 degree each at 600 mVpp, although the interstage capacitors block its offset. At 300 mVpp it gives 0.03 degree at tt, which points to its compression at the larger drive. The buffer's whole share at 300 mVpp is 0.103 degree at tt and 0.105 at ss 1.62 V 85 C.

A fix needs more area in the converter's tail and feedback resistors at the same current and resistance, or a tail current that holds steadier at the slow cold corner. None of these has been simulated.

Two parts of the method failed first:
- A single step on one device of the converter's input pair, cross pair or loads unbalances DN against DP at the operating point, and the coupling capacitors took more than 2 ns to block it. Both devices of such a pair are now moved together, and each carries half of the change.
- A 10 mV threshold step read the converter tail's part 8 % high at ss 1.62 V -40 C against a central difference. The step is now 4 mV, which reads it 3 % high.
