# saldiv model design failures

The model (`saldiv/model.py`) integrates the master and slave latches as tracking amplifiers and regenerative stages whose tail currents follow their tail-gate clocks. Since the fifth attempt it also carries the tail-gate networks and the pairs' common sources, so that the core's own switching kicks its tail gates as it does in the transistors. `benches/model.py` fits its parameters at each corner from three block benches. They run on the extracted core, with the schematic bias, buffer and converters:
- `benches/model_clock.inc` gives the tail-gate clocks against drive and frequency, with the latch outputs held. It also gives the whole divider's free-running period with no drive.
- `benches/model_pairs.inc` gives the tail and pair currents from DC sweeps, the pairs' common-source voltages in the same sweeps, and the tracking pole from an AC run.
- `benches/model_network.inc` gives the buffer outputs' admittance and the tail-gate and common-source capacitances from AC runs at the balanced point, with the latch outputs held.

The row model_agreement compares the model's least dividing drive at 4.96 GHz with a transistor bisection that the same bench runs. Five attempts are recorded below, and the fifth is kept.

## Agreement at 4.96 GHz

The fifth attempt, in the CI run of fe04751 (model bench, extracted core, with the converters' long tails and the lock test of the benches), gave these figures. The transistor figure is the least drive seen to divide, within 0.5 dB of the highest drive seen to fail below it. The fifth attempt's own development runs at 733bd33, before the converters and the lock test changed, and the fourth attempt in the CI run of fae70d8 are beside it.

| Corner | Model (mVpp) | Transistors (mVpp) | Fails at (mVpp) | Error (dB) | At 733bd33 (dB) | Fourth attempt (dB) |
|---|---|---|---|---|---|---|
| tt | 32.89 | 31.05 | 29.31 | 0.5 | 0.5 | 2.5 |
| ss 1.62 V -40 C | 12.59 | 11.89 | 11.22 | 0.5 | 0.5 | 3.0 |
| ss 1.62 V 85 C | 2.982 | 4.212 | 3.977 | 3.0 | 0.5 | 4.5 |
| ff 1.98 V -40 C | 44.80 | 39.93 | 37.70 | 1.0 | 1.0 | 1.5 |

The row is met at three corners and missed at ss 1.62 V 85 C, where it stays on `signoff/pending`. There the divider runs free at 2.491 GHz (2.50 GHz at 733bd33), 0.44 % above half the input, so 4.96 GHz lies at the bottom of the sensitivity dip, and both the model and the transistors divide on a few mVpp. The transistor runs at 3.35, 3.75 and 3.98 mVpp failed the lock test, but not by running free: the folded phase of LO I converges monotonically in each of them (from 0.51 to 0.449 input period over the last 20 output cycles at 3.35 mVpp) and still moves 0.043, 0.035 and 0.032 input period over the last 16 cycles, against the test's 0.03. The run at 4.21 mVpp moves 0.0286. So at this corner the transistor figure is the least drive that locks within the 23 ns after EN, and it is set by the rate at which the phase settles as much as by the drive. The model, with the same fit, judges lock over its last 24 of 64 input cycles. Two variants were tried on the CI run's fitted parameters (development script, not committed): the transistor test's own criterion (0.03 input period peak to peak over the last 16 output cycles) over 64 input cycles gave 2.45 mVpp, and over 114 input cycles, as long as a transistor run lasts after EN, 1.03 mVpp. Both move the model further from the transistors, so its lock judgement was left as it was. The model pulls into lock at a smaller drive than the transistors at the dip's bottom. Its free run matches theirs within 0.05 % there, so the difference lies in the strength of the injection near the free-running frequency, which the model does not fit directly.

The transistor search lands on the bracket that its start sets, so the same design gives slightly different transistor figures from different model predictions. Earlier runs of the same bench on the same design started from other predictions (at 6845e0b for tt, with development versions of this model for the other corners). They put the transistors at 32.56 mVpp (tt), 12.68 (ss 1.62 V -40 C), 3.82 (ss 1.62 V 85 C) and 41.86 (ff 1.98 V -40 C).

Before the lock test, the transistor check called a run dividing when its ratio over the last four output cycles lay within 1.999 to 2.001. In an earlier CI run one run failed at 67.29 mVpp at ss 1.62 V 85 C where another divided at 67.24 mVpp, and at ss 1.62 V -40 C a period ripple of about 2 ps once left the ratio just outside that window at drives well above the edge. The testbench notes describe the lock test that replaced it.

## First attempt: node capacitance from the tracking AC run

The node capacitance came from the pole of the master's tracking gain, measured with the latch tail off (65.7 fF a side at tt). With no clock the model then ran free at 2.70 GHz, against 2.56 GHz for the transistors. Its sensitivity was 21.62 mVpp at tt, against 11.48 mVpp for the transistors (5.5 dB, `signoff sim ... model --corner tt`). At ss 1.62 V 85 C it was 32.0 mVpp, where the transistors failed at 64 mVpp and divided at 90 mVpp (development decks). Near the free-running frequency the sensitivity falls steeply, so a 5 % error in that frequency costs several dB. The cause is the latch pair's capacitance while it conducts, which the AC run cannot see.

## Second attempt: capacitance from the core's free run

With no clock the model's loop is autonomous, so its period scales exactly with the node capacitance. The capacitance was scaled so that the model's free-running period matched that of the extracted core, with its tail gates held at their DC levels by sources. In the same step the clock fit changed. It had taken the peak-to-peak swing of the tail gates with the core running. But a running core kicks its own tail gates, by 36 mV (tracking) and 51 mV (latch) peak to peak at tt with no drive at all (development deck). So the fit now holds the latch outputs, so that the tail gates carry the buffer's drive alone, and takes the fundamental by least squares.

The model then sat below the transistors: 6.21 against 11.48 mVpp at tt (5.3 dB) and 53.45 against 71.28 mVpp at ss 1.62 V 85 C (2.5 dB), from `signoff sim` runs of the model bench. A sweep of that version at tt put the model 1.5 to 3.0 dB low from 3.00 to 4.75 GHz and 1.0 to 2.5 dB low from 5.25 to 6.00 GHz. The gap was largest at 4.96 GHz, on the steep side of the dip near the free-running frequency.

## Third attempt: kickback on the tail gates

Development decks located the remaining gap. The extracted core was driven by ideal sine sources on its four tail gates, at the fitted levels, and locked at 4 mV of tail-gate amplitude but not at 3 mV (tt). The model with the same ideal clocks locks at 3.2 mV, so the latch model agrees with the core within about 2 dB. With 400 ohm in series with each ideal source the core needed 6 mV instead of 4 mV, although its gates then moved by only 3 mV peak to peak. In the whole divider the core's own kick reaches the gates through the buffer's outputs, which swing 35 mV in common mode, as well as through each tail's own drain, so no single tail node explains it.

The attempt added a kick term to each tail gate. It was proportional to the magnitudes of the master and slave outputs, with the coefficients regressed from a free run of the whole divider. They explained 73 % of the tracking gate's swing and 84 % of the latch gate's. The model's sensitivity at tt fell to 5.4 mVpp, further from the transistors (6.6 dB), so the term was not kept. A regression on all four tail-node voltages explained 95 to 98 % of the gates' swing, but its coefficients alternate in sign between strongly correlated nodes, so it does not identify the network either.

## Fourth attempt: capacitance from the whole divider's free run

The free run moved into the clock bench, where the whole divider runs with the buffer in place, no drive and its latch outputs let go. This free-running frequency includes the buffer's loading and kick, and is 1 % above the core's with ideal gate sources (2.571 against 2.546 GHz at tt). Before the CI run it put the model at 11.03 against 11.48 mVpp at tt (0.4 dB) and 47.6 against 71.28 mVpp at ss 1.62 V 85 C (3.5 dB), from `signoff sim` runs of the model_fit bench against the transistor figures of the earlier attempts.

## Fifth attempt, kept: the tail-gate networks

Each tail gate now has its network in the model, and each pair its common source as a state. The state holds the two latch outputs, their two common modes, the four common sources, the four tail gates and the two buffer outputs:
- Each buffer output is a current source into its fitted output resistance and capacitance. CLK feeds the master's tracking gate and the slave's latch gate through their coupling MIMs, and CLKB the other two (`spice/saldiv.spice` and the buffer schematic).
- Each gate has its bias resistor to its line, its own capacitance to ground, and the tail's charge coupling to its drain.
- Each common source takes the pair's current and gives the tail's. The pair's current is the sum of its two devices, each an EKV device with a body term, fitted to the pair sweeps with the common source recorded (2.5 % rms). The differential current keeps the fitted tanh of the earlier attempts, on the pair's own current.
- Each latch's output common mode follows supply - R (I_T + I_L) / 2 through the node capacitance.

The capacitive coupling between the nodes is one constant matrix, which the model inverts once. The buffer's source current is scaled so that, in the small-signal network at the balanced point, the master's tracking gate carries the fitted clock. The latch gate's clock then follows from the network alone.

We fitted the network from AC runs of the whole divider at its balanced point. Each node is driven or shorted for AC through 1 F, so the operating point stays, and the currents into the shorted nodes give the couplings. The values at tt:

| Value | Tracking tail | Latch tail |
|---|---|---|
| coupling MIM | 132.7 fF | 132.7 fF |
| bias resistor | 1.98 kohm | 1.98 kohm |
| gate to ground | 34.0 fF | 30.2 fF |
| gate charge per drain volt (the kick) | 4.7 fF | 4.3 fF |
| drain charge per gate volt | 12.1 fF | 10.7 fF |
| common source to ground | 32.9 fF | 32.8 fF |

The buffer output is 639 ohm and 24 fF. Driven differentially, with both outputs moving, it is about 450 ohm, and the model keeps the single-ended value.

The first build took one reciprocal 12 fF between gate and drain from the gate-driven run. Its gates then moved 17 mV peak to peak in the free run, against 6.9 mV (tracking) and 6.3 mV (latch) in the transistors. That figure comes from a development deck, the clock bench's free run at tt with the gates, common sources and buffer outputs saved (extracted core), and the model sat 1.1 dB above the transistors at tt (36.53 mVpp) and 1.8 dB at ff 1.98 V -40 C (49.75 mVpp). In saturation the tail's gate hardly sees its drain, while its drain sees its gate through the channel charge, so the two couplings differ by a factor of 2.5. With both couplings measured, at twice the output frequency the model's gates move 3.4 and 3.2 mV and CLK 3.0 mV, against 3.3, 3.1 and 2.9 mV in the transistors, and the common sources move 47 and 39 mV against 53 and 47 mV. The output common mode moves 2.5 mV against 12.6 mV, which the model does not follow. Note that the 36 to 51 mV of kick that the earlier attempts measured came from an earlier sizing of the core and buffer.

Two further changes came with the networks:
- The networks' own capacitances do not scale with the node capacitance, so the free-run fit is repeated until the model's free run is within 0.2 % of the divider's (two or three steps, at most six). At tt the node capacitance is 76 fF against 60 fF from the AC run, so the latch pair's capacitance while it conducts and the common-mode loading are still lumped into it.
- The model judged lock by the spread of its crossing phase over the last 24 input cycles. A slip of 0.7 % of frequency passed, while the transistor check asks for a ratio within 1.999 to 2.001. The model now also holds the crossings' drift to 5e-4 input periods a cycle. This changes nothing far from the dip. At ss 1.62 V 85 C, where 4.96 GHz lies at the dip's bottom, it moved the first build from 1.71 to 3.20 mVpp, and the model without gate networks from 6.42 to 6.64 mVpp.

The common-source time constant is about 45 fF over 5.8 mS, 7.7 ps at tt, against a step of 3.15 ps at 4.96 GHz. Fourth-order Runge-Kutta is stable up to 2.8 time constants, and at tt and ff 1.98 V -40 C the model's edge is the same at 64, 128 and 256 steps per input cycle, so the step stays at 1/64 of an input period. The fitting and the model's own figures add about 50 s a corner to the bench (the network deck runs in 2 s). The model bench took 486 s of CPU at tt (user plus system from `/usr/bin/time`, three transistor runs), 308 s at ss 1.62 V 85 C, 416 s at ss 1.62 V -40 C and 560 s at ff 1.98 V -40 C, with one other bench running beside it. The model_fit bench took 259 s at tt at 35dc471, against 287 s in the CI run of fae70d8 with three other benches beside it.

The free run now lies above the band at tt (2.97 GHz) and ff 1.98 V -40 C (3.61 GHz), so 4.96 GHz sits on the dip's lower flank there. At ss 1.62 V 85 C the divider still runs free at 2.50 GHz, so 4.96 GHz lies at the dip's bottom. Both the transistors and the model divide on under 4 mVpp there, and the figure depends most on how each judges lock. It helped at tt, where the earlier models' largest error was on the steep flank, and it made ss 1.62 V 85 C the corner where the lock judgement matters most.

The other model rows stay inside their limits at the four corners. The clock fit did not change, so model_clock_amplitude_300mv reads as before (166.7 mV at tt). The planted fault with the tracking-tail MIMs drawn at a tenth still fails it, with 11.19 mV (`signoff sim signoff/saldiv.toml model_fit --corner tt` on a patched copy of 733bd33), and the network fit holds there. The model's sensitivity is at most 45.55 mVpp (at most 300), its phase sigma 0.40 to 0.45 deg at 600 mVpp (at most 0.8) and its fmax 8.3 to 12.6 GHz (at least 5.5). At tt fmax fell from 12.48 to 10.14 GHz because the node capacitance grew. The least latch width is unchanged, because the hold bound uses the latch's DC fits alone.

## Latch width on the low-resistor die

The row model_latch_width on the slow, hot die with low resistors reads 11.14 um against the drawn 10 um, so it is still missed (`signoff sim signoff/saldiv_lowres.toml model_fit --corner ss_1v62_85_rlow` at 733bd33, extracted core). The figure did not move, because the hold bound is static. It uses the DC fits of the tails and the pairs at the gates' levels, 100 mV toward hold, and the gate networks and common sources play no part in it. The bound also takes the tracking pair as steered fully against the held state, which the hold bench does not do, so it stays more pessimistic than the transistors, which hold 282 mV there.

## Where this leaves the model

With the tail-gate networks the model meets the 2 dB of model_agreement at tt, ss 1.62 V -40 C and ff 1.98 V -40 C, with errors of 0.5 to 1.0 dB in the CI run of fe04751, and misses it by 1 dB at ss 1.62 V 85 C, where 4.96 GHz lies at the dip's bottom. It follows the transistors' free-running frequency, the tail-gate kick and the common-source swing of the whole divider's free run, and its clock fits as before.

Some of the model is still lumped or left out:
- The node capacitance is 26 % above the AC run's at tt, fitted from the free run. It also carries the latch pair's capacitance while it conducts.
- The output common mode moves a fifth as much as in the transistors.
- The buffer output is linear, with its single-ended admittance at rest, and its source follows the fitted limiting clock. This is close for the few tens of mVpp near the edge and an approximation at full drive.
- At ss 1.62 V 85 C, 4.96 GHz lies at the dip's bottom. There the model and the transistors both divide on under 5 mVpp, the transistors' phase settles slowly, and the model pulls into lock at a smaller drive than they do. The injection near the free-running frequency is not fitted directly, and a bench that measures the lock range there (the least drive that holds the divider a known fraction off its free run) would be the next step.

## Phase sigma of the buffer and the converters

The model's phase sigma covered the core's tails and pairs only. `saldiv/spread.py` adds the buffer's and the converters' shares from the kit's threshold mismatch of nfet_01v8 and pfet_01v8 and its body and head mismatch of res_high_po, each device moved by one step in a block bench (`benches/model_spread_buffer.inc`, `benches/model_spread_c2c.inc`). The buffer is loaded by stand-ins of the core's four tails, as in the buffer bench, and its share is 180 degrees per unit of clock duty at the tail gates. Each converter is loaded by its switch quad and driven by a limited sine of 0.5 V through 400 ohm, and its share is sqrt(2) times one copy's sigma of the mean of its rising and falling delays. Left out are MIM mismatch, the bias block, the buffer's tails and the resistors that carry no DC current, and the converter's devices that are off while EN is high. The model bench adds the three shares in quadrature and prints the whole divider's sigma for the row model_phase_sigma.

The first figures, with the converters as they were, missed the row's 0.8 degree at both slow corners. They are schematic figures from `python3 -m saldiv.spread`, run as a command bench through `signoff sim` at 36491de, at 600 mVpp and 4.96 GHz, with the core's share from the CI run of fae70d8:

| Corner | Buffer (deg) | Converters (deg) | One converter (ps) | Core, model (deg) | Whole divider (deg) |
|---|---|---|---|---|---|
| tt | 0.165 | 0.662 | 0.524 | 0.404 | 0.79 |
| ss 1.62 V -40 C | 0.169 | 1.350 | 1.069 | 0.422 | 1.43 |
| ss 1.62 V 85 C | 0.170 | 0.727 | 0.576 | 0.438 | 0.87 |
| ff 1.98 V -40 C | 0.173 | 0.622 | 0.492 | 0.386 | 0.75 |

At ss 1.62 V -40 C the converter's input-pair tail (24/0.25 um) gave 1.13 degrees alone. Its threshold sets the pair's current and so the swing that reaches the self-biased first stages, and at that corner their delay follows the swing steeply. The converter's tails became 28/1 um and 6/1 um at the same total current, with wider feedback resistors and larger loads (the converter's design-failure notes hold the attempts). In the CI run of fe04751 the model bench gives, in degrees:

| Corner | Buffer | Converters | Core | Whole divider |
|---|---|---|---|---|
| tt | 0.165 | 0.313 | 0.412 | 0.543 |
| ss 1.62 V -40 C | 0.169 | 0.590 | 0.449 | 0.760 |
| ss 1.62 V 85 C | 0.170 | 0.449 | 0.438 | 0.650 |
| ff 1.98 V -40 C | 0.173 | 0.222 | 0.399 | 0.489 |

The row is met at every corner, with least margin at ss 1.62 V -40 C. At tt the whole divider's 0.54 degree sits beside the rms of 0.75 degree of the 20 mismatch samples of the same CI run (extracted core). The two decks take 24 to 29 s of CPU a corner (user plus system time of the whole `signoff sim` run of the spread command at 36491de), and the model bench runs the buffer's deck at 600 and 300 mVpp.

Two parts of the method failed first:
- A single step on one device of the converter's input pair, cross pair or loads unbalances DN against DP at the operating point, and the coupling capacitors took more than 2 ns to block it. Both devices of such a pair are now moved together, and each carries half of the change.
- A 10 mV threshold step read the converter tail's part 8 % high at ss 1.62 V -40 C against a central difference. The step is now 4 mV, which reads it 3 % high.

## Spread on drawn blocks

The spread decks moved each device by its schematic name (`@m.xbuffer.xm1...`), and its W and L were read by that name from the cells netlist. Once the buffer or the converter has its layout key, that netlist holds its extraction instead, where Magic numbers the devices X0, X1, ... with one device per finger. Neither the alters nor the sizes would then have found their devices. The spread now takes each device that a step moves or counts from the block's schematic netlist (`build/netlist/saldiv_buffer.spice`, `build/netlist/saldiv_c2c.spice`) and finds it in the netlist that signoff gives by its kind and nets:
- A transistor takes every device with its gate and its drain and source, in either order.
- A resistor takes every chain of devices between its two ends. A chain passes only through nets that the schematic does not name and that join two resistor ends and nothing else, so a resistor drawn as segments in series is found too.
- Dummies, with every terminal on one net, are never taken.
- The bench fails when a device maps to nothing, when two schematic devices share the same nets, or when a line of a kit transistor or resistor cannot be read.

The control block of each deck is written by `saldiv/spread.py` for the netlist at hand, and it moves every finger of a device by the same step. Magic writes resistors of the kit's fixed widths as `sky130_fd_pr__res_high_po_0p35` and so on, each a subcircuit with l alone around one res_high_po of that width, and other widths (the converter's 2 um loads) as res_high_po with w and l. Both forms hold rbody and rhead, one level deeper (`x0`) in the fixed-width one, and their body and head resistances are read from the run as before. ngspice ignores m on the fixed-width subcircuits, so a resistor with m other than 1 fails the bench.

The kit draws the threshold mismatch of each instance from that instance's own width and length, and the nfet_01v8 geometry factors are taken at that width too. A device drawn as fingers is therefore taken as independent fingers in parallel, weighted by their widths, and not as one instance of the total width. Over the schematic's single instances this raises the sigma of the buffer's input pair (12 fingers of 3 um) by 20 % and that of its limiter pair (14 fingers of 1.8 um) by 34 %. Copies made with m share one draw and are weighted so.

All figures are at tt, 600 mVpp and 4.96 GHz, in degrees. The buffer layout is the one drawn at fd5c20b, and the converter layout one still being drawn whose extraction matched its schematic. Their layout keys were added to `signoff/saldiv.toml` for these runs alone.

| Blocks | Buffer | Converters | Core | Whole divider | Run |
|---|---|---|---|---|---|
| Both schematic | 0.1651 | 0.3125 | 0.4119 | 0.5428 | `signoff sim signoff/saldiv.toml model --corner tt` at a88496e and at fe15e07, with the same parts |
| Buffer extracted | 0.1345 | 0.3125 | 0.5777 | 0.6704 | the same at fe15e07 |
| Both extracted | 0.1345 | 0.4367 | not measured | not measured | `python3 -m saldiv.spread` at fe15e07 on that bench's header and cells netlist |

Taken at the total width instead, the extracted figures would be 0.105 (buffer) and 0.412 (converters).

What the drawn blocks showed:
- The drawn buffer halves the limiter pair's duty change for a 4 mV step of M4 (991 to 503 ppm), and the model's tracking clock at 300 mVpp falls from 166.7 to 93.3 mV, below the 100 mV of the row model_clock_amplitude_300mv. The core's share rises with the weaker clock.
- On the drawn converter the share rises to 0.44 degree, above the 0.35 of the plan, mostly from the first stage (MN1P and MN1N 0.21 degree each, against 0.134 on the schematic).
- With both blocks drawn, the model bench stopped in the pairs fit. Its whole-divider DC sweeps took 3 minutes with both blocks schematic, 7 with the buffer drawn, and ran past the 900 s limit of a run with both drawn. So the converters' figure above comes from the spread alone, and the whole divider's was not measured.

Since then the models configurations simulate each drawn block with the fingers of each transistor joined into one device with nf set (`saldiv/merge.py`), so a drawn device is one instance again and takes one mismatch draw at its total width, as on the schematic. The figures above came from Magic's extraction finger by finger, of layouts that have changed since. In the CI run of f2a2eb9, with the joined extractions of the final layouts, the buffer's share is 0.13 to 0.16 degree and the converters' 0.27 to 0.84 degree over the corners, and the model bench finishes at every corner (the datasheet's Mismatch section).
