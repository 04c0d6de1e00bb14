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
