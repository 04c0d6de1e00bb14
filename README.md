# saldiv

saldiv is a quadrature LO divider for the Bluetooth receiver of a SKY130 2.4 GHz transceiver. It divides the differential output of the on-chip LC VCO (4.80 to 4.96 GHz) by two and drives the I and Q switch quads of the passive mixers with CMOS square waves at 2.40 to 2.48 GHz. The core is a static CML master-slave divider in which each latch has two single-device tails, one under the tracking pair and one under the latch pair. A limiting buffer clocks these tails directly through MIM capacitors, in antiphase, so no clock pair is stacked under the data pairs.

```
             IREF   EN
               |     |
          +----v-----v----+  VB_TRK VB_LAT NB_BUF NB_C2C VCM
          |   saldiv_bias |-------------------------------------------+
          +---------------+                                           |
VINP --->+---------------+  CKTM CKLM  +----------------------+  IP IN  +------------+  LOIP LOIN
VINN --->| saldiv_buffer |------------>| saldiv_core          |-------->| saldiv_c2c |---------> I quad
         | AC in,        |  CKTS CKLS  |  master -> slave      |  QP QN  +------------+  LOQP LOQN
         | limiting      |------------>|  ^           |        |-------->| saldiv_c2c |---------> Q quad
         +---------------+             |  +--inverted-+        |         +------------+
                                       +----------------------+
```

The master tracks while the clock in phase with VINP is high and gives I, and the slave copies it half an input period later and gives Q, so I leads Q by 90 degrees from either stored state.

The datasheet, with the results at every corner, the sensitivity from 3 to 6 GHz, the LO waveforms, the mismatch spread, the noise estimate and the sizing of the latch pair, is `doc/datasheet.md`.

## Results

The tables below are `spec/table.md` of the last CI run (`build/signoff/NAME/spec/table.md`, `.ci/run` on a clean clone of the commit that changed the converters, with an empty HOME, 22.7 minutes on 8 cores), with the status column saying where each figure comes from. "Extracted core" means that the core is simulated from its drawn layout (Magic's extraction with capacitance) while the bias block, the buffer and the converters are their schematic netlists with junction areas and estimated wire loads between the blocks. "Schematic" rows come from block benches that hold no core. "Model" rows come from the model fitted at the corner from block benches on the extracted core. "Worst" is the worst value over the corners (tt, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V -40 C) and the drives and frequencies that a row sweeps. The datasheet gives every row at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input over output frequency, 4.96 GHz, nominal drive | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met, extracted core |
| input over output frequency, 4.96 GHz, nominal drive | at least 1.999, at most 2.001 | 1.9997 |  | ss_1v62_m40 | 1.9997 | 2.0001 | met, extracted core |
| least differential drive that divides at 4.96 GHz, latches extracted | at most 300 | 75 | mVpp | ss_1v62_85 | 40 | 75 | met, extracted core |
| divides at 300 mVpp across 4.80 to 4.96 GHz, latches extracted | at least 1.999, at most 2.001 | 1.9995 |  | ss_1v62_m40 fin=4800000000.0 | 1.9995 | 2.0002 | met, extracted core |
| I/Q phase error, untrimmed, latches extracted | at most 2 | 0.14813 | deg | ss_1v62_m40 | 0.082693 | 0.14813 | met, extracted core |
| worst I/Q phase error of 20 mismatch samples, untrimmed, latches extracted | at most 3 | 2.7965 | deg | tt sample 5 | 0.19623 | 2.7965 | met, extracted core |
| I duty cycle at the differential crossing into the mixer load | at least 47, at most 53 | 50.031 | % | ss_1v62_m40 | 49.998 | 50.031 | met, extracted core |
| Q duty cycle at the differential crossing into the mixer load | at least 47, at most 53 | 49.974 | % | ss_1v62_m40 | 49.974 | 50.011 | met, extracted core |
| from EN to outputs at half the input frequency with I leading Q | at most 20 | 6.4962 | ns | ss_1v62_m40 | 3.4513 | 6.4962 | met, extracted core |
| mean VDD current, 4.96 GHz, nominal drive, mixer load | at most 12 | 7.6107 | mA | tt | 7.6107 | 7.6107 | met, extracted core |
| model against transistors, sensitivity at 4.96 GHz, magnitude of the difference | at most 2 | 4.5 | dB | ss_1v62_m40 | 1 | 4.5 | missed, model against the extracted core |
| additive phase-noise floor at 3 MHz offset, an estimate from .noise | at most -145 | -155.97 | dBc/Hz | ss_1v62_85 | -159.95 | -155.97 | met, extracted core, .noise estimate (stretch) |
| highest input frequency at which the model divides at nominal drive | at least 5.5 | 7.91 | GHz | ss_1v62_85 | 7.91 | 11.76 | met, model against the extracted core (stretch) |
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 454.44 | mV | ss_1v62_85 | 454.44 | 524.05 | met, extracted core |
| input over output frequency at 1.2 Vpp drive | at least 1.999, at most 2.001 | 1.9998 |  | ss_1v62_m40 vin=1.2 | 1.9998 | 2.0001 | met, extracted core |
| I/Q phase error at 1.2 Vpp drive | at most 2 | 0.12126 | deg | ss_1v62_85 vin=1.2 | 0.067238 | 0.12126 | met, extracted core |
| I duty cycle at 1.2 Vpp drive | at least 47, at most 53 | 50.03 | % | ss_1v62_m40 vin=1.2 | 49.998 | 50.03 | met, extracted core |
| Q duty cycle at 1.2 Vpp drive | at least 47, at most 53 | 49.978 | % | ss_1v62_m40 vin=1.2 | 49.978 | 50.012 | met, extracted core |
| mean VDD current at 1.2 Vpp drive | at most 12 | 7.8325 | mA | tt vin=1.2 | 7.8325 | 7.8325 | met, extracted core |
| I/Q phase error at 300 mVpp drive | at most 2 | 0.24138 | deg | ss_1v62_m40 vin=0.3 | 0.093545 | 0.24138 | met, extracted core |
| worst I/Q phase error of 20 mismatch samples at 300 mVpp drive | at most 3 | 3.3439 | deg | tt ten=2e-09 tstop=1.8e-08 vin=0.3 sample 5 | 0.13559 | 3.3439 | missed, extracted core |
| I duty cycle at 300 mVpp drive | at least 47, at most 53 | 50.047 | % | ss_1v62_m40 vin=0.3 | 49.998 | 50.047 | met, extracted core |
| Q duty cycle at 300 mVpp drive | at least 47, at most 53 | 49.973 | % | ss_1v62_m40 vin=0.3 | 49.973 | 50.007 | met, extracted core |
| from EN to outputs at half the input frequency with I leading Q, 300 mVpp drive | at most 20 | 5.8014 | ns | ss_1v62_85 vin=0.3 | 3.8578 | 5.8014 | met, extracted core |
| slowest 10-90 % rise of the four LO lines into the switch quads, a fifth of the output period | at most 80 | 59.266 | ps | ss_1v62_m40 | 40.075 | 59.266 | met, extracted core |
| slowest 10-90 % fall of the four LO lines into the switch quads, a fifth of the output period | at most 80 | 34.921 | ps | ss_1v62_85 | 21.182 | 34.921 | met, extracted core |
| least single-ended duty at VDD/2 of the four LO lines | at least 47 | 50.047 | % | ss_1v62_85 | 50.047 | 51.574 | met, extracted core |
| greatest single-ended duty at VDD/2 of the four LO lines, which sets how long both switches of a pair are on | at most 53 | 51.583 | % | ff_1v98_m40 | 50.068 | 51.583 | met, extracted core |
| least single-ended duty at VDD/2 of the four LO lines, at both ends of the drive range | at least 47 | 49.373 | % | ss_1v62_m40 vin=1.2 | 49.373 | 55.559 | met, extracted core |
| greatest single-ended duty at VDD/2 of the four LO lines, at both ends of the drive range | at most 53 | 55.697 | % | ss_1v62_m40 vin=0.3 | 49.432 | 55.697 | missed, extracted core |
| mean VDD current with EN low, 1.0 to 4.9 ns, the reference on its own supply | at most 1000 | 27.181 | nA | ss_1v62_85 | -0.43743 | 27.181 | met, extracted core |
| clocked mean tail current at 1.98 V against 1.62 V, half the difference over the mean | at least -20, at most 20 | 10.524 | % | ff_1v98_m40 | 8.7475 | 10.524 | met, extracted core |
| slowest bias line from EN to within 1% of its final value, with the tail-gate networks as load | at most 5 | 3.6663 | ns | ss_1v62_85 | 2.5495 | 3.6663 | met, schematic |
| highest bias line while EN is low | at most 50 | 2.3211e-05 | mV | ss_1v62_85 | 4.4489e-06 | 2.3211e-05 | met, schematic |
| IREF pin voltage with 10 uA in, which leaves 0.32 V for a PMOS reference source at 1.62 V | at most 1300 | 1172 | mV | ss_1v62_85 | 1073.2 | 1172 | met, schematic |
| single-ended clock amplitude on a tracking-tail gate, 4.96 GHz, at both ends of the drive range | at least 100, at most 300 | 117.26 | mV | ss_1v62_85 vin=0.3 | 117.26 | 255.04 | met, schematic |
| single-ended clock amplitude on a latch-tail gate, 4.96 GHz, at both ends of the drive range | at least 100, at most 300 | 113.56 | mV | ss_1v62_85 vin=0.3 | 113.56 | 246.31 | met, schematic |
| small-signal differential gain at 4.96 GHz | at least 2 | 2.3639 |  | ss_1v62_85 | 2.3639 | 3.1486 | met, schematic |
| correlation of the master's tracking-tail and latch-tail clocks, -1 in antiphase | at most -0.5 | -0.92772 |  | ss_1v62_m40 vin=1.2 | -0.99698 | -0.92772 | met, schematic |
| correlation of the slave's tracking-tail and latch-tail clocks, -1 in antiphase | at most -0.5 | -0.92773 |  | ss_1v62_m40 vin=1.2 | -0.99698 | -0.92773 | met, schematic |
| differential input resistance at VINP and VINN, 4.96 GHz, small signal at the operating point | at least 2 | 2.6974 | kohm | ff_1v98_m40 | 2.6974 | 21.887 | met, schematic |
| differential input capacitance at VINP and VINN, 4.96 GHz, small signal at the operating point | at most 150 | 77.348 | fF | ff_1v98_m40 | 73.718 | 77.348 | met, schematic |
| Vds - Vdsat of the buffer's tail at the lowest point of the cycle, 4.96 GHz, at both ends of the drive range | at least 50 | 103.82 | mV | tt vin=0.3 | 103.82 | 159.68 | met, schematic |
| differential duty cycle of one converter into the mixer load, from a square CML input | at least 47, at most 53 | 50 | % | tt | 50 | 50 | met, schematic |
| highest LO output while EN is low | at most 50 | 0.0021042 | mV | ss_1v62_85 | 0.00074737 | 0.0021042 | met, schematic |
| least drive at which the model divides at 4.96 GHz | at most 300 | 48.67 | mVpp | ss_1v62_85 | 8.747 | 48.67 | met, model fitted on the extracted core |
| fundamental of the tracking-tail clock that the model fits at 300 mVpp, 4.96 GHz, the buffer loaded by the core | at least 100 | 110.4 | mV | ss_1v62_85 | 110.4 | 123.8 | met, model fitted on the extracted core |
| I/Q phase sigma of the core's tail and pair offsets from the kit's mismatch, 600 mVpp, the converters left out | at most 0.8 | 0.506 | deg | ss_1v62_m40 | 0.4539 | 0.506 | met, model fitted on the extracted core |
| least latch-pair width that holds 200 mV with the tail gates 100 mV toward hold, against the drawn 12 um | at most 12 | 6.641 | um | ss_1v62_85 | 2.98 | 6.641 | met, model fitted on the extracted core |
| share of the output noise power at the frozen master crossing from the load resistors, which shows that the poly resistors make noise | at least 1 | 26.221 | % | ff_1v98_m40 | 26.221 | 32.191 | met, extracted core, .noise estimate |

At ss 1.62 V 85 C with low resistors (`signoff/saldiv_lowres.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least latch-pair width that holds 200 mV with the tail gates 100 mV toward hold, against the drawn 12 um | at most 12 | 12.87 | um | ss_1v62_85_rlow | 12.87 | 12.87 | missed, model fitted on the extracted core |
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 281.29 | mV | ss_1v62_85_rlow | 281.29 | 281.29 | met, extracted core |
| least differential drive that divides at 4.96 GHz | at most 300 | 57.5 | mVpp | ss_1v62_85_rlow | 57.5 | 57.5 | met, extracted core |
| divides at 300 mVpp across 4.80 to 4.96 GHz | at least 1.999, at most 2.001 | 1.9997 |  | ss_1v62_85_rlow fin=4960000000.0 | 1.9997 | 2 | met, extracted core |
| single-ended clock amplitude on a tracking-tail gate, 4.96 GHz, at both ends of the drive range | at least 100, at most 300 | 106.7 | mV | ss_1v62_85_rlow vin=0.3 | 106.7 | 234.74 | met, schematic |
| single-ended clock amplitude on a latch-tail gate, 4.96 GHz, at both ends of the drive range | at least 100, at most 300 | 102.75 | mV | ss_1v62_85_rlow vin=0.3 | 102.75 | 226.25 | met, schematic |
| Vds - Vdsat of the buffer's tail at the lowest point of the cycle, 4.96 GHz, at both ends of the drive range | at least 50 | 56.603 | mV | ss_1v62_85_rlow vin=0.3 | 56.603 | 77.197 | met, schematic |

The drawn core alone (`signoff/saldiv_core.toml`, DRC, LVS and extraction passed, area 718.65 um2), at tt, ss 1.62 V 85 C and ff 1.98 V -40 C:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 472.39 | mV | ss_1v62_85 | 472.39 | 508.64 | met, extracted core |

`signoff run` ended SIGNOFF PASS for the core and SIGNOFF OPEN for the other two configurations: every row that missed is on `signoff/pending`, with its reason.
- model_agreement: the model asks for 3.5 dB (ss 1.62 V 85 C) and 4.5 dB (ss 1.62 V -40 C) less drive than the transistors, over the 2 dB of the row, and meets it at tt (2.0 dB) and ff 1.98 V -40 C (1.0 dB). Four attempts are recorded (design review R7).
- phase_error_mismatch_300mv: 3.34 degrees, over 3 (R6).
- lo_duty_single_ended_high_ends: 55.7 % at ss 1.62 V -40 C and 300 mVpp, over 53 (R9).
- model_latch_width on the low-resistor die: the model's pessimistic bound asks for 12.87 um against the drawn 12 um, where the transistors hold 281 mV (R5).

Both planted faults of `signoff/saldiv.toml` and the layout fault of `signoff/saldiv_core.toml` were caught.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | ground | 0 V | substrate ground |
| IREF | input | 10 uA into the pin | reference current, flowing while EN is low too. The pin sits at VCM (1.07 to 1.17 V) |
| EN | input | CMOS | high enables. Low turns every VDD-fed leg and tail off and holds the LO outputs low |
| VINP, VINN | input | 300 mVpp to 1.2 Vpp differential | VCO, AC-coupled inside |
| LOIP, LOIN | output | CMOS | I at half the input frequency, two gates of a switch quad each |
| LOQP, LOQN | output | CMOS | Q, 90 degrees behind I |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `saldiv_bias` | `xschem/saldiv_bias.sch` | NMOS mirror tree on IREF with an EN-gated copy, PMOS return mirrors and one diode leg for each line. VCM comes from the IREF leg |
| `saldiv_buffer` | `xschem/saldiv_buffer.sch` | a linear resistor-loaded NMOS input pair, MIM-coupled at its gates and biased from VCM through 30 kohm, then MIMs that block its offset into a resistor-loaded limiting pair, and the four MIM and res_high_po networks onto the tail gates |
| `saldiv_latch` | `xschem/saldiv_latch.sch` | res_high_po loads, a 12 um tracking pair, a narrower 10 um cross-coupled latch pair, a 16 um tracking tail and a smaller 14 um latch tail |
| `saldiv_core` | `spice/saldiv_core.spice`, drawn by `layout/saldiv_core.tcl` | master and slave latches, simulated from the layout's extraction in every bench |
| `saldiv_c2c` | `xschem/saldiv_c2c.sch` | NMOS pair with a cross-coupled pair on its loads, MIM coupling into self-biased first stages, then one driver for each output, whose PMOS take their supply through a switch that is off while EN is low |
| `saldiv` | `spice/saldiv.spice` | the top level, with estimated wire loads between the blocks |

Design failures met on the way are kept in `doc/failures/`, and the plan's review in `doc/design_review.rst`.

## Layout

The core (both latches with their tails and load resistors) is drawn by `layout/saldiv_core.tcl`, a Magic script that places the PDK's own device generators and wires them. `make layout` runs it in batch and writes `build/layout/saldiv_core.gds`. Every width, finger count and length is a named value at the top of the script.

![saldiv_core layout](doc/saldiv_core_layout.png)

- Each pair is split into 2 um fingers in common-centroid order, with dummies at both ends. The tracking pair sits in the middle of its row and the latch pair is split on either side of it, so both have one centroid.
- The two tails of a latch share one diffusion, with a dummy at each end. The two loads sit between two dummy resistors in one guard ring.
- The slave is the master mirrored about the core's axis. IP, IN, QP and QN run on met4 tracks of equal length, each between two VSS shields, and reach both latches through risers of equal span.
- Substrate taps surround every row. The ports are labelled on metal in the schematic's port order.

`signoff/saldiv_core.toml` checks DRC (the PDK's KLayout deck and Magic's full rules), LVS, a capacitance-only extraction and the latch hold on the extracted core at tt, ss 1.62 V 85 C and ff 1.98 V -40 C. The other configurations take the same extraction in place of the core's schematic. The picture is generated by `make layout-png` (KLayout in batch, `layout/saldiv_core_png.py`) from that GDS.

## Use

The project needs ngspice, xschem, Magic, Netgen, KLayout, the sky130A PDK under `PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

Run the divider at typical, on the extracted core, and print its figures:

```
make typical
```

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`, side by side):

```
make test
```

Both targets install the Python packages of `requirements.txt` first, netlist the schematics and draw the core. `.ci/run` checks that the tools are there and runs `make test` from a clean tree.

## Model, noise estimate and sweep

`saldiv/model.py` is a behavioural model of the divider. Each latch is a tracking amplifier (gain R I_T / V_T, time constant R C) while its tracking tail conducts and a regenerative stage (tau_r = C / (I_L / V_L - 1/R)) while its latch tail conducts. The tail currents follow an EKV fit against their gate voltages, and the gates follow the buffer's fitted limiting gain against drive and frequency. The model integrates the master-slave loop over the input cycles and finds the least drive at which it divides. `benches/model.py` fits it at each corner from two block benches on the extracted core (`benches/model_clock.inc` and `benches/model_pairs.inc`, see `saldiv/fit.py`), then runs its own transistor bisection at 4.96 GHz from the model's prediction. The bench `model_fit` is the same command without the transistor runs, for the model's own rows: its sensitivity, the fitted tracking-tail clock at 300 mVpp, the I/Q phase sigma from the kit's mismatch of the core's tails and pairs, and the least latch-pair width that holds (the review's R5).

`benches/noise.py` estimates the additive phase-noise floor from `.noise` at the frozen master crossing. It is an estimate, because ngspice has no periodic noise analysis, and it leaves out the buffer's, the bias block's, the slave's and the converters' noise. It also prints the share of the output noise from the poly load resistors, which a row holds above 1 %.

`make sweep` runs the model bench from 3 to 6 GHz in 250 MHz steps at tt and ss 1.62 V 85 C, outside CI, and writes `doc/sensitivity_sweep.csv` with every point, failures too. `make plots` makes the datasheet's PNGs from a CI run's values, the sweep and a divide run. The datasheet is `doc/datasheet.md`.

## Benches

| Bench | Kind | What it runs | CPU time at tt |
|---|---|---|---|
| divide | deck | whole divider, 4.96 GHz, EN rises at 5 ns, 30 ns at 1 ps; at 300 mVpp in the mismatch row, EN at 2 ns and 18 ns | 188 s for three drives |
| band | deck | whole divider at 300 mVpp, 4.80, 4.88 and 4.96 GHz, EN at 2 ns, 25 ns | 139 s for three frequencies |
| sensitivity | command | bisection on drive at 4.96 GHz, up to 8 runs of 25 ns | 109 s (2 runs, since the floor of 40 mVpp divides) |
| model | command | the two fit benches, the model, and a transistor bisection from the model's prediction | 221 s (3 transistor runs) |
| model_fit | command | the two fit benches and the model alone | 73 s |
| noise | command | a transient to the master crossing, the frozen operating point and `.noise` | 22 s |
| hold | deck | both latches held, tail gates 100 mV toward hold, two stored states | 4 s |
| tails | deck | bias, buffer, core and converters at 1.62 V and 1.98 V side by side, 22 ns | 125 s |
| bias | deck | bias block with the buffer's gate networks as load | 3 s |
| buffer | deck | buffer on the bias block with the latch tails as load, at 300 mVpp, 600 mVpp and 1.2 Vpp | 9 s |
| c2c | deck | one converter into the mixer load | 6 s |

Every bench that holds the core simulates the core's extraction. The CPU times are user plus system time of `signoff sim signoff/saldiv.toml BENCH --corner tt --samples 0 -j 1`, one bench at a time, taken with `/usr/bin/time` on the commit that added the model. Transistor runs take longer at the slow corners (61 s against 53 s for one divide run at ss 1.62 V 85 C), and the bisections take more runs there. The divide bench's 30 ns leave room for a 20 ns settling figure with eight lock cycles after it, and the shorter runs elsewhere judge only a locked divider.

The measurements of the divide and band benches are in `saldiv/measure.py`, the bisection in `saldiv/sim.py`, the model's fits in `saldiv/fit.py` and the noise conversion in `saldiv/noise.py`. Each has tests in `tests/`.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/master_latch_clock_in_phase.patch` | the master's latch-tail capacitor taken from the buffer output that drives its tracking tail | `clock_antiphase_master` of the buffer bench |
| `tests/faults/master_inputs_swapped.patch` | the master's input risers reach the wrong slave tracks in the layout script, so the loop loses its inversion | LVS of `signoff/saldiv_core.toml` |
| `tests/faults/tracking_mims_tenth.patch` | the buffer's tracking-tail coupling capacitors drawn 0.8 um square instead of 8.0 um | `model_clock_amplitude_300mv`, the tracking-tail clock that the model fits (11.9 mV against at least 100 mV at tt in a `signoff sim` run of the patched copy, before the CI run) |

## Crossed corners

`make crossed` runs the block benches, the divider and the supply pushing bench, outside CI, at the crossings of supply, temperature, process and passives that the locked corners leave out (`crossed/saldiv_crossed.toml`). Its last run, `make crossed` at aa770bd on the rebalanced design, met every row at every crossing but the clock's 200 mV floor at 300 mVpp, which is pending at the locked corners too. EN low draws at most 205 nA (ff 1.98 V 85 C, low resistors), and the supply pushing reaches -355 ps/V on the slow, cold die with low resistors, where the LO lines also rise in 94 ps. `doc/crossed_corners.md` keeps the figures and the failures that the crossings found on the way.