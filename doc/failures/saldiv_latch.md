# Latch: no regeneration from the balanced state

Every figure in these notes comes from ngspice runs of the schematic netlist (block benches and development decks), not from a layout.

## What was seen

The first latch had 390 ohm loads, a 4 um latch pair and tails of 26 um (tracking) and 14 um (latch). With ideal clocks of +-100 to +-300 mV on the tail gates, the core never divided at tt: a 2.4 mV differential kick at the master outputs decayed by a factor of 30 every 250 ps and the outputs stayed balanced. A hold bench with the tail gates at their hold extremes showed the same decay.

## Cause

The latch pair's loop gain was below one. The 4 um pair ran at 0.25 mA a side with gm of 1.5 mS (gm/Id of 6), so gm_L R was 0.6 with 390 ohm. In the master-slave loop the tracking pairs form a two-stage ring with one inversion, which is stable, so only the latch pairs can lift the core off its balanced point.

## Fix

- The loads went to 690 ohm (res_high_po, 2.85 um by 4.5 um).
- The latch pair went to 8 um (4 fingers of 2 um), where gm/Id is about 9. A 6 um pair (2 fingers of 3 um) still failed to divide at ss 1.62 V 85 C with +-100 mV clocks.
- Both tails went to 8 fingers of the 2 um by 0.25 um bias unit (0.48 mA each, quiescent). With the latch tail at half the tracking tail the core failed at +-100 mV clocks at tt.

With ideal clocks the core then divided at 4.96 GHz at all four corners at +-100 mV and +-300 mV on the tail gates. These runs used a development netlist with ideal clock sources, not the project's benches.

# Latch: stored state lost at ss 1.62 V 85 C

## What was seen

The hold bench (both latches holding, tail gates 100 mV past their bias toward hold, master's D against its state) lost the stored state at ss 1.62 V 85 C with the 8 um latch pair: the held difference ended at -288 mV instead of about +400 mV. The other three corners held 410 to 520 mV. The bench's bias was an ideal stand-in of the 30 uA per um convention.

## Cause

The 8 um latch pair needs about 350 mV of difference to steer its whole tail at 85 C, while its held difference is only R (I_L - I_T) with the tracking tail still at 0.26 mA against it. Larger loads did not help (2.85 um by 5.5 um failed too), because the tracking pair's drop grows with them.

## Fix

- The latch pair went to 12 um (6 fingers), so it steers on a smaller difference.
- The tails were moved to 7 fingers (tracking) and 9 fingers (latch), because with low resistors at ss 1.62 V 85 C the 12 um pair alone still lost its state.

With the stand-in bias the hold bench then gave 550, 650, 510 and 560 mV at tt, ss 1.62 V -40 C, ss 1.62 V 85 C and ff 1.98 V -40 C, and 355 mV at ss 1.62 V 85 C with low resistors. The latch pair is now wider than the tracking pair, which is the opposite of a narrow latch pair at high current density. The two tails stay separate and clocked in antiphase.


# Phase error over mismatch after extraction

## What was seen

With the core drawn and extracted (and the buffer of the input-impedance repair), the divide bench at tt over the 20 fixed-seed mismatch samples gave a worst phase error of 2.88 degrees at 600 mVpp and 3.42 degrees at 300 mVpp, against 3 degrees (`signoff sim signoff/saldiv.toml divide --corner tt --samples 20`, extracted core). On the schematic netlists of the first cut the worst had been 1.57 and 2.01 degrees. The samples are other draws once the netlist changes, so the two sets are not sample by sample alike, but the spread of the 300 mVpp set (sigma of the magnitude 0.87 degree, rms 1.2 degrees) is well above the 0.8 degree sigma of the plan.

## Cause

We copied the run of the worst sample (seed 5, 300 mVpp) and gave every kit device a factor on its mismatch terms, so that one group at a time could be made ideal while every other device kept its own draw. The phase error fell to:

| Mismatch removed from | Phase error (degrees) |
|---|---|
| nothing | 3.42 |
| the core | 1.56 |
| the converters | 1.65 |
| the bias block | 3.16 |
| the buffer | 3.43 |
| the core's tails only | 1.51 |
| the core's tracking pairs only | 3.46 |
| the core's latch pairs only | 3.43 |
| the core's load resistors only | 3.42 |

So the tails and the converters set it, in about equal parts. The tails act through their current: each tail sits near threshold, so its threshold offset changes its current by gm/Id times the offset, and a master tail that carries more than its slave counterpart makes the master switch earlier than the slave. The plan counted only the shift of the switching instant against the clock slope (0.46 degree), which is several times smaller. The tracking and latch tails share the effect about equally, and the slave's tails weigh more than the master's in this sample.

## Attempts

The current mismatch of a tail at a given current falls as 1/L in strong inversion, while its gate capacitance grows with L and loads the tail-gate coupling. Each attempt was judged on the same two samples first (development decks, seeds 5 and 17 at 300 mVpp), then on the benches.

1. Larger tail-gate MIMs alone (6.2 and 6.6 um squares), for a steeper clock at the tail gates: 3.42 to 3.32 degrees at seed 5. Too small to matter on its own.
2. Tails at L = 0.5 um (bias diodes with them, tail-gate MIMs of 7.0 and 7.5 um): seed 5 fell to 2.50 and seed 17 from 2.53 to 0.99 degrees. The larger gate load took the latch-tail clock at 300 mVpp down to 92 mV at ss 1.62 V 85 C, the buffer gain to 2.02, and the bias settling to 5.45 ns, so the buffer and bias rows failed. Rejected.
3. Tails at L = 0.4 um, bias diodes for VB_TRK and VB_LAT at L = 0.4 um, tail-gate MIMs of 6.6 um (tracking) and 7.2 um (latch), and four more buffer tail fingers (48) to win back gain. Over the 20 samples at tt the worst phase error fell to 2.65 degrees at 600 mVpp and 2.92 degrees at 300 mVpp, and every buffer and bias row held at the four corners (`signoff sim`, extracted core). The hold bench at the crossed corners then failed: 89 mV at sf 1.62 V 85 C with low resistors, and 56 mV (schematic) against 383 mV (extracted) at ss 1.62 V 85 C with low resistors, so the held state sat close to its fold there. A tenth latch-tail finger gave 282 mV at the first of those and 182 mV at the second (extracted). The longer tail conducts more at the hold extreme of its gate, because its current falls less steeply with gate voltage, and the latch cannot out-pull it on a hot die with low resistors. Rejected.

We kept the tails at L = 0.25 um, 7 and 9 fingers, and took from the third attempt only larger tail-gate MIMs, of 6.0 um (tracking) and 6.3 um (latch), which steepen the clock a little and also mend the clock amplitude at the hot low-resistor crossings (see the buffer notes). The row `phase_error_mismatch_300mv` stays on `signoff/pending` with the figure of the CI run. A real cut needs both groups: tails whose current mismatch falls without the slow current roll-off at the hold extreme (a larger area at L = 0.25 um, with a buffer that can drive the larger gates), and converters with larger first stages, at the cost of supply current.

# Small latch pair: the free run against the hold

The second revision asks for a latch pair narrower than the tracking pair, a latch tail whose clocked mean current stays below the tracking tail's, a free-running output of at least 2.75 GHz at every corner, and the 200 mV hold of the unchanged hold bench (tail gates 100 mV past their bias) at every corner and on the slow, hot die with low resistors.

## What was seen

Sizing ran on development decks (not in the project) with the latch schematic, a fixed 21 fF on each output for the layout, and the whole divider with the present bias and buffer. That load reproduced the extracted core's free run within 0.3 %.

- With the 690 ohm loads, a 4 to 6 um latch pair and tails of 16 um and 12 to 14 um, the divider did not run free at all at ss 1.62 V 85 C with low resistors. The kick across the master outputs decayed.
- Loads of 0.9 to 1.2 kohm brought the free run back, but the hold bench on that die then read anything from -600 to +600 mV. Over 20 ns the held difference swung between about ±0.63 V: the core ran free under the bench's tail offsets, and the reading at 10 ns was a sample of that oscillation. From then on we judged every candidate on the least held difference over 2 to 20 ns, not on the value at 10 ns.
- Over about forty candidates (tracking pair 8 to 14 um, latch pair 4 to 12 um, tails of 12 to 18 um, loads of 0.66 to 1.2 kohm at tt), every one that held on the low-resistor die ran free at 2.4 GHz or less at ss 1.62 V 85 C.

## Cause

The hold bench is the free run with the tail gates offset by 100 mV, so the two rows ask for a core that oscillates at one bias and holds 100 mV away from it. The tail gates sit at 0.91 V. A 2 um by 0.25 um tail finger then carries 50 uA at the bias, 21 uA at 100 mV below it and 88 uA at 100 mV above it at ss 1.62 V 85 C with low resistors, a ratio of only 4.2 across the hold offsets. With the latch tail at 7/8 of the tracking tail, the latch sees 3.7 times the tracking current in hold, and it stops the ring only with loads of about 830 ohm or more on that die. The free run is slowest at ss 1.62 V 85 C with high resistors, where the same loads are 1.32 times larger. A wider latch pair lowers the load that holds but adds its own capacitance, so the free run at the hold limit stayed near 2.4 GHz for latch pairs of 8 to 12 um. A smaller latch tail needs larger loads again. About a third of the node capacitance is wiring (22 fF of 61 fF at ss 1.62 V 85 C), and widening the gap between the I and Q tracks from 0.3 to 0.6 um moved the free run by 0.4 % only.

## What was kept

| Device | Before | Now |
|---|---|---|
| tracking pair M1, M2 | 8 um (4 x 2 um), L 0.15 um | 12 um (4 x 3 um), L 0.15 um |
| latch pair M3, M4 | 12 um (6 x 2 um) | 10 um (4 x 2.5 um) |
| tracking tail M5 | 14 um (7 x 2 um), L 0.25 um | 16 um (8 x 2 um), L 0.25 um |
| latch tail M6 | 18 um (9 x 2 um), L 0.25 um | 14 um (7 x 2 um), L 0.25 um |
| loads R1, R2 | 2.85 um by 4.5 um, 656 ohm at tt | 2.85 um by 7.25 um, 970 ohm at tt |

The latch pair is now the narrower pair and its tail the smaller tail, and the core holds at every corner. The free run falls short of 2.75 GHz at both ss 1.62 V corners. A tail pair of 14 and 12 um would bring both latches to about 1.66 mA, but it needs 2.85 um by 8 um loads to hold and runs free at 2.31 GHz at ss 1.62 V 85 C, so we kept 16 and 14 um. The clocked tail ratio in the table below holds for the present buffer and follows the tail widths, so it will not move with a steeper clock.

## Figures

Every figure below is from the extracted core with the present bias, buffer and converters, from `signoff sim signoff/saldiv.toml BENCH --corner CORNER --samples 0` (`signoff/saldiv_lowres.toml` for ss 1.62 V 85 C with low resistors, `signoff/saldiv_core.toml` for the core-alone hold). The free run at tt and at both ss 1.62 V corners comes from `model_fit`. At ff 1.98 V -40 C and on the low-resistor die it comes from a development deck that repeats the free-run part of `benches/model_clock.inc` on the same extraction, which matches `model_fit` to four digits at the other three corners.

| Figure | tt | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V -40 C | ss 1.62 V 85 C, low R |
|---|---|---|---|---|---|
| `hold.hold_mv` (mV) | 491 | 556 | 447 | 525 | 282 |
| `hold.hold_mv`, core alone (mV) | 503 | | 441 | 535 | |
| free run (GHz) | 2.93 | 2.68 | 2.47 | 3.55 | 3.06 |
| `tails.lat_over_trk` | 0.889 | 0.891 | 0.881 | 0.898 | |
| `tails.itrk_low_ma`, `ilat_low_ma` (mA) | 0.929, 0.820 | 0.929, 0.819 | 0.884, 0.769 | 0.940, 0.843 | |
| `tails.tail_spread_pct` (%) | 9.2 | 10.2 | 9.4 | 10.6 | |
| `divide.idd_ma`, 600 mVpp (mA) | 7.49 | 6.02 | 6.66 | 8.84 | |
| `divide.duty_se_min_pct`, 600 mVpp (%) | 51.6 | 46.5 | 50.4 | 52.1 | |
| `band.ratio`, 300 mVpp, 4.80 to 4.96 GHz | 2.000 | 1.9996 to 2.000 | 1.9999 to 2.000 | 1.9999 | |

The held difference stays at its value from 2 to 20 ns on the low-resistor die (development deck), so the 282 mV there is a hold, not a sample of a free run. The sensitivity at 4.96 GHz is 40 mVpp at ss 1.62 V 85 C (`sensitivity`). Every divide row holds at 300 mVpp, 600 mVpp and 1.2 Vpp at the four corners (phase error at most 0.13 degree, differential duty 49.98 to 50.12 %, settling within 5.9 ns) except the single-ended LO duty at ss 1.62 V -40 C, which reads 46.5 % at 600 mVpp and 46.0 % at 1.2 Vpp against 47 %. The converters' notes explain why that duty follows the shape of the core's output at that corner. The loads now drop about half as much again at the same tail current, which moved it down by about 4 % at 600 mVpp and from 55.6 to 49.1 % at 300 mVpp. The loads are set by the hold, so the converters take that up. The tails' clocked mean current (both latches, 1.62 V) is 1.75 mA at tt against about 1.6 mA in the plan.

Over mismatch at tt and 300 mVpp with the present buffer (`signoff sim signoff/saldiv.toml divide --corner tt --samples 20 --at vin=0.3,ten=2e-9,tstop=1.8e-8`, extracted core), 19 of the 20 fixed-seed samples ran before the run was stopped. That form of `--at` reads as a list of vin values, so these runs kept EN at 5 ns and lasted 30 ns. They gave a worst phase error of 2.25 degrees and an rms of 1.15 degrees. The model puts the phase sigma of the core's own offsets at 0.63 degree at 300 mVpp and 0.47 degree at 600 mVpp (`model_fit`, tt), of which the tails take nearly all and the pairs almost none. With the two-stage buffer in place of the present one (its schematic as committed on the buffer's branch, development run only), the same 20-sample run (`signoff sim signoff/saldiv.toml divide --corner tt --samples 20 --at vin=0.3 --at ten=2e-9 --at tstop=1.8e-8`, extracted core) gave a worst phase error of 2.57 degrees and an rms of 0.95 degree, against an aim of 0.7 degree with the present converters.

## Still open

- The free run is short of 2.75 GHz at ss 1.62 V 85 C (2.47 GHz) and ss 1.62 V -40 C (2.68 GHz). The hold at 100 mV and the free run cannot both be met with the tail gates biased where a 100 mV step changes the tail current by only about 2 times. So the sensitivity dip lies at 4.93 GHz of input at ss 1.62 V 85 C, inside the band.
- With the two-stage buffer (development deck, latch schematic with 21 fF per output, 600 mVpp), the tail gates carry about ±210 mV and both latches draw 2.0 mA at tt, against about 1.6 mA. At ss 1.62 V -40 C the latch tail keeps 41 mV of Vds - Vdsat at the clock's peak, against 50 mV, and the tracking tail 86 mV. The tracked swing at peak current stays 231 mV under the tracking pair's Vth there and 143 mV under it at ff 1.98 V -40 C, against the 50 mV that the plan asks.
