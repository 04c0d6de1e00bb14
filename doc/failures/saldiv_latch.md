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

