# Crossed corners

The locked corners pair slow transistors with high resistors and fast transistors with low ones. We also ran each block's shortest bench, the whole divider once at the nominal drive and the supply pushing bench at the crossings that the specification's ranges allow (`make crossed`, `crossed/saldiv_crossed.toml`). These runs are outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_m40 | ss | 1.98 V | -40 C | high |
| ff_1v62_85_rlow, ff_1v62_85_rhigh | ff | 1.62 V | 85 C | low, high |
| ss_1v62_m40_rlow | ss | 1.62 V | -40 C | low |
| ff_1v98_m40_rhigh | ff | 1.98 V | -40 C | high |
| sf_1v62_85, fs_1v62_85 | sf, fs | 1.62 V | 85 C | typical |
| sf_1v98_m40, fs_1v98_m40 | sf, fs | 1.98 V | -40 C | typical |
| sf_1v62_85_rlow | sf | 1.62 V | 85 C | low |
| fs_1v62_85_rhigh | fs | 1.62 V | 85 C | high |
| ss_1v62_85_rlow | ss | 1.62 V | 85 C | low |
| ff_1v98_85_rlow | ff | 1.98 V | 85 C | low |

## Results

Worst value of each row over the 13 crossings, from `make crossed` at aa770bd, the rebalanced design (two-stage buffer, 10 um latch pair, two-stage converters). The divide, pushing and hold benches simulate the extracted core, and the other benches are schematic. The run took 9.0 minutes on 8 cores. It was not run again after the converters' tails were lengthened or after the buffer and the converters were drawn, so these figures describe the schematic blocks of aa770bd. `make crossed` now simulates the drawn blocks' extractions.

| Row | Limit | Worst | Where |
|---|---|---|---|
| divides | 1.999 to 2.001 | 1.9999 | ff_1v98_85_rlow |
| phase_error | at most 2 deg | 0.094 deg | sf_1v62_85_rlow |
| duty_i, duty_q | 47 to 53 % | 49.99 %, 50.005 % | ff_1v62_85_rlow, ss_1v98_m40 |
| settle | at most 20 ns | 5.34 ns | fs_1v62_85_rhigh |
| supply_current_en_low | at most 1000 nA | 205 nA | ff_1v98_85_rlow |
| supply_pushing (stretch, against the tt budget) | at most 100 ps/V | 355 ps/V | ss_1v62_m40_rlow |
| latch_hold | at least 200 mV | 282.5 mV | ss_1v62_85_rlow |
| bias_settle | at most 5 ns | 3.91 ns | ss_1v62_m40_rlow |
| bias_off | at most 50 mV | 0.0003 mV | fs_1v62_85 |
| clock_amplitude_tracking and its slave row | 200 to 300 mV | 131.4 mV (lowest), 277.5 mV (highest) | ss_1v62_85_rlow at 300 mVpp |
| clock_amplitude_latch and its slave row | 200 to 300 mV | 134.6 mV (lowest), 283.7 mV (highest) | ss_1v62_85_rlow at 300 mVpp |
| buffer_gain | at least 2 | 2.73 | ss_1v62_85_rlow |
| buffer_tail_headroom | at least 50 mV | 57.4 mV | fs_1v62_85_rhigh at 1.2 Vpp |
| buffer_input_resistance | at least 2 kohm | 3.24 kohm | ff_1v98_m40_rhigh |
| buffer_input_capacitance | at most 150 fF | 29.1 fF | ff_1v98_m40_rhigh |
| clock_antiphase_master, clock_antiphase_slave | at most -0.5 | -0.990 | ss_1v62_m40_rlow at 1.2 Vpp |
| c2c_duty | 47 to 53 % | 50.00 % | every crossing |
| c2c_off | at most 50 mV | 0.059 mV | ff_1v62_85_rhigh |

Every row is met at every crossing except the clock's 200 mV floor, which 9 of the 26 buffer runs miss (all at 300 mVpp), and the pushing row, which is printed against the typical budget. The clock rows are on `signoff/pending` for the locked corners as well.

The LO edge's supply pushing at each crossing, in ps/V, with the sideband that 1 mV of supply ripple puts on the LO:

| Crossing | Pushing (ps/V) | Sideband (dBc) |
|---|---|---|
| ss_1v98_m40 | -107.5 | -61.5 |
| ff_1v62_85_rlow | -96.5 | -62.5 |
| ff_1v62_85_rhigh | -102.7 | -61.9 |
| ss_1v62_m40_rlow | -355.4 | -51.2 |
| ff_1v98_m40_rhigh | -64.4 | -66.0 |
| sf_1v62_85 | -133.0 | -59.7 |
| sf_1v98_m40 | -98.1 | -62.3 |
| fs_1v62_85 | -130.0 | -59.9 |
| fs_1v98_m40 | -85.6 | -63.5 |
| sf_1v62_85_rlow | -137.0 | -59.4 |
| fs_1v62_85_rhigh | -135.6 | -59.5 |
| ss_1v62_85_rlow | -171.0 | -57.5 |
| ff_1v98_85_rlow | -43.5 | -69.4 |

The slow, cold die with low resistors pushes the most. There the core's output swing is smallest and the converters' first stages self-bias nearest their thresholds, so their delay moves most with the supply.

The divide runs also print the LO edges, which the crossed configuration does not hold as rows. The slowest 10-90 % rise is 94.4 ps at ss_1v62_m40_rlow, over the 80 ps that `lo_rise` holds at the locked corners (74.8 ps at ss_1v62_m40 with high resistors), and the single-ended duty there is 47.6 %. Every other crossing rises within 63.1 ps, and the single-ended duty lies within 50.2 to 52.3 % elsewhere.

The mismatch samples, the sensitivity bisection, the band, the model and the tails bench were not run at the crossings.

## What failed on the way

- The buffer's latch-tail clock at 300 mVpp fell to 96.9 mV at ss_1v62_85_rlow and 99.5 mV at ff_1v62_85_rlow, before the input repair, because low loads, heat and the passives' low corner take the gain and the coupling down together. The tail-gate MIMs grew from 5.4 and 5.7 um to 6.0 and 6.3 um squares. The case is kept as rows of `signoff/saldiv_lowres.toml`, which now runs the buffer bench at ss 1.62 V 85 C with low resistors, with its clock amplitude and tail headroom rows.
- The same mend with four more buffer tail fingers left 49.8 mV of tail headroom at ss_1v62_85_rlow, so the tail stays at 44 fingers.
- `c2c_off` reads 25 to 53 uV at the hot crossings with fast PMOS, from the leakage of the last inverter's PMOS while EN holds the outputs low. signoff took such a value for a figure printed without its unit prefix and refused it, so the converter bench lists `off_mv` in its `as_printed`.
- Tails at L = 0.4 um, tried against the phase error over mismatch, held only 89 mV at sf_1v62_85_rlow. They were not kept (see the latch's design-failure notes).
- The rebalanced design was run at the crossings once, at the end, with the rows above. Its clock floor (200 mV) fails at 300 mVpp at every crossing as at the locked corners, and the LO rise at ss_1v62_m40_rlow (94.4 ps) is the one figure that a locked-corner row would refuse. Both are recorded here, and the rise is not a row of the crossed configuration.
