# Crossed corners

The locked corners pair slow transistors with high resistors and fast transistors with low ones. We also ran each block's shortest bench, and the whole divider once at the nominal drive, at the crossings that the specification's ranges allow (`make crossed`, `crossed/saldiv_crossed.toml`). These runs are outside CI.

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

Worst value of each row over the 13 crossings, from the last `make crossed` run on the final design. The divide and hold benches simulate the extracted core, the other benches are schematic.

| Row | Limit | Worst | Where |
|---|---|---|---|
| divides | 1.999 to 2.001 | 1.9997 | ss_1v62_m40_rlow |
| phase_error | at most 2 deg | 0.121 deg | fs_1v62_85_rhigh |
| duty_i, duty_q | 47 to 53 % | 49.93 %, 50.01 % | ss_1v62_m40_rlow |
| settle | at most 20 ns | 5.16 ns | fs_1v62_85_rhigh |
| latch_hold | at least 200 mV | 281 mV | ss_1v62_85_rlow |
| bias_settle | at most 5 ns | 3.74 ns | ff_1v62_85_rhigh |
| clock_amplitude_tracking | 100 to 300 mV | 106.7 mV (lowest), 271.3 mV (highest) | ss_1v62_85_rlow at 300 mVpp |
| clock_amplitude_latch | 100 to 300 mV | 102.7 mV | ss_1v62_85_rlow at 300 mVpp |
| buffer_gain | at least 2 | 2.36 | ss_1v62_85_rlow |
| buffer_tail_headroom | at least 50 mV | 56.6 mV | ss_1v62_85_rlow at 300 mVpp |
| buffer_input_resistance | at least 2 kohm | 3.04 kohm | ff_1v98_85_rlow |
| buffer_input_capacitance | at most 150 fF | 77.4 fF | ff_1v98_m40_rhigh |
| clock_antiphase_master, clock_antiphase_slave | at most -0.5 | -0.919 | ss_1v62_m40_rlow at 1.2 Vpp |
| c2c_duty | 47 to 53 % | 50.00 % | every crossing |
| c2c_off | at most 50 mV | 0.093 mV | ff_1v98_85_rlow |

Every row is met at every crossing. The mismatch samples, the sensitivity bisection and the band were not run at the crossings.

## What failed on the way

- The buffer's latch-tail clock at 300 mVpp fell to 96.9 mV at ss_1v62_85_rlow and 99.5 mV at ff_1v62_85_rlow, before the input repair, because low loads, heat and the passives' low corner take the gain and the coupling down together. The tail-gate MIMs grew from 5.4 and 5.7 um to 6.0 and 6.3 um squares. The case is kept as rows of `signoff/saldiv_lowres.toml`, which now runs the buffer bench at ss 1.62 V 85 C with low resistors, with its clock amplitude and tail headroom rows.
- The same mend with four more buffer tail fingers left 49.8 mV of tail headroom at ss_1v62_85_rlow, so the tail stays at 44 fingers.
- `c2c_off` reads 25 to 53 uV at the hot crossings with fast PMOS, from the leakage of the last inverter's PMOS while EN holds the outputs low. signoff took such a value for a figure printed without its unit prefix and refused it, so the converter bench lists `off_mv` in its `as_printed`.
- Tails at L = 0.4 um, tried against the phase error over mismatch, held only 89 mV at sf_1v62_85_rlow. They were not kept (see the latch's design-failure notes).
