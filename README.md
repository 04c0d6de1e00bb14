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

The tables below are `spec/table.md` of the CI run of commit fae70d8 (`make test` through `.ci/run` on a clean clone with an empty HOME, 31.1 minutes on 8 cores), with the status column saying where each figure comes from. "Extracted core" means that the core is simulated from its drawn layout (Magic's extraction with capacitance) while the bias block, the buffer and the converters are their schematic netlists with junction areas and estimated wire loads between the blocks. "Schematic" rows come from block benches that hold no core. "Model" rows come from the model fitted at the corner from block benches on the extracted core. "Worst" is the worst value over the corners (tt, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V -40 C) and the drives and frequencies that a row sweeps. The datasheet gives every row at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input over output frequency, 4.96 GHz, nominal drive | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met, extracted core |
| input over output frequency, 4.96 GHz, nominal drive | at least 1.999, at most 2.001 | 1.9999 |  | ff_1v98_m40 | 1.9999 | 2 | met, extracted core |
| least differential drive that divides at 4.96 GHz, latches extracted | at most 300 | 48.8 | mVpp | ff_1v98_m40 | 40 | 48.8 | met, extracted core |
| divides at 300 mVpp across 4.80 to 4.96 GHz, latches extracted | at least 1.999, at most 2.001 | 1.9991 |  | ss_1v62_85 fin=4800000000.0 | 1.9991 | 2 | met, extracted core |
| I/Q phase error, untrimmed, latches extracted | at most 2 | 0.11197 | deg | ss_1v62_85 | 0.067294 | 0.11197 | met, extracted core |
| worst I/Q phase error of 20 mismatch samples, untrimmed, latches extracted | at most 3 | 1.8467 | deg | tt sample 6 | 0.026203 | 1.8467 | met, extracted core |
| I duty cycle at the differential crossing into the mixer load | at least 47, at most 53 | 50.008 | % | ss_1v62_m40 | 49.992 | 50.008 | met, extracted core |
| Q duty cycle at the differential crossing into the mixer load | at least 47, at most 53 | 49.994 | % | ss_1v62_m40 | 49.994 | 50.002 | met, extracted core |
| from EN to outputs at half the input frequency with I leading Q | at most 20 | 5.5605 | ns | ss_1v62_85 | 3.0182 | 5.5605 | met, extracted core |
| mean VDD current, 4.96 GHz, nominal drive, mixer load | at most 12 | 8.714 | mA | tt | 8.714 | 8.714 | met, extracted core |
| model against transistors, sensitivity at 4.96 GHz, magnitude of the difference | at most 2 | 4.5 | dB | ss_1v62_85 | 1.5 | 4.5 | missed, model against the extracted core |
| additive phase-noise floor at 3 MHz offset, an estimate from .noise | at most -145 | -157.82 | dBc/Hz | ss_1v62_85 | -161.79 | -157.82 | met, extracted core, .noise estimate (stretch) |
| highest input frequency at which the model divides at nominal drive | at least 5.5 | 10.08 | GHz | ss_1v62_85 | 10.08 | 15.83 | met, model against the extracted core (stretch) |
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 447.32 | mV | ss_1v62_85 | 447.32 | 556.09 | met, extracted core |
| input over output frequency at 1.2 Vpp drive | at least 1.999, at most 2.001 | 1.9999 |  | ff_1v98_m40 vin=1.2 | 1.9999 | 2 | met, extracted core |
| I/Q phase error at 1.2 Vpp drive | at most 2 | 0.10945 | deg | ss_1v62_85 vin=1.2 | 0.06784 | 0.10945 | met, extracted core |
| I duty cycle at 1.2 Vpp drive | at least 47, at most 53 | 50.008 | % | ss_1v62_m40 vin=1.2 | 49.992 | 50.008 | met, extracted core |
| Q duty cycle at 1.2 Vpp drive | at least 47, at most 53 | 49.993 | % | ss_1v62_m40 vin=1.2 | 49.993 | 50.002 | met, extracted core |
| mean VDD current at 1.2 Vpp drive | at most 12 | 8.8004 | mA | tt vin=1.2 | 8.8004 | 8.8004 | met, extracted core |
| I/Q phase error at 300 mVpp drive | at most 2 | 0.11645 | deg | ss_1v62_85 vin=0.3 | 0.068162 | 0.11645 | met, extracted core |
| worst I/Q phase error of 20 mismatch samples at 300 mVpp drive | at most 3 | 2.1206 | deg | tt ten=2e-09 tstop=1.4e-08 vin=0.3 sample 6 | 0.020807 | 2.1206 | met, extracted core |
| I duty cycle at 300 mVpp drive | at least 47, at most 53 | 49.991 | % | tt vin=0.3 | 49.991 | 50.007 | met, extracted core |
| Q duty cycle at 300 mVpp drive | at least 47, at most 53 | 49.995 | % | ss_1v62_m40 vin=0.3 | 49.995 | 50 | met, extracted core |
| from EN to outputs at half the input frequency with I leading Q, 300 mVpp drive | at most 20 | 5.5722 | ns | ss_1v62_m40 vin=0.3 | 3.8306 | 5.5722 | met, extracted core |
| slowest 10-90 % rise of the four LO lines into the switch quads, a fifth of the output period | at most 80 | 74.73 | ps | ss_1v62_m40 | 39.398 | 74.73 | met, extracted core |
| slowest 10-90 % fall of the four LO lines into the switch quads, a fifth of the output period | at most 80 | 41.661 | ps | ss_1v62_m40 | 25.046 | 41.661 | met, extracted core |
| least single-ended duty at VDD/2 of the four LO lines | at least 47 | 48.865 | % | ss_1v62_m40 | 48.865 | 51.59 | met, extracted core |
| greatest single-ended duty at VDD/2 of the four LO lines, which sets how long both switches of a pair are on | at most 53 | 51.609 | % | ff_1v98_m40 | 48.882 | 51.609 | met, extracted core |
| least single-ended duty at VDD/2 of the four LO lines, at both ends of the drive range | at least 47 | 48.841 | % | ss_1v62_m40 vin=1.2 | 48.841 | 51.604 | met, extracted core |
| greatest single-ended duty at VDD/2 of the four LO lines, at both ends of the drive range | at most 53 | 51.623 | % | ff_1v98_m40 vin=1.2 | 48.859 | 51.623 | met, extracted core |
| mean VDD current, 4.96 GHz, nominal drive, mixer load, against the revised plan's budget | at most 7.2 | 8.714 | mA | tt | 8.714 | 8.714 | missed, extracted core |
| mean VDD current with EN low, 1.0 to 1.9 ns, the reference on its own supply | at most 1000 | 4.8504 | nA | ss_1v62_85 | -0.81936 | 4.8504 | met, extracted core |
| change of the LO I edge from the VCO's zero crossing over 50 mV of supply, folded modulo one input period, magnitude | at most 100 | 98.53 | ps/V | tt | 98.53 | 98.53 | met, extracted core |
| the same at every corner, printed against the typical budget | at most 100 | 253.72 | ps/V | ss_1v62_m40 | 63.78 | 253.72 | missed, extracted core (stretch) |
| clocked mean tail current at 1.98 V against 1.62 V, half the difference over the mean | at least -20, at most 20 | 12.407 | % | ff_1v98_m40 | 9.3752 | 12.407 | met, extracted core |
| clocked mean latch-tail current over the tracking tail's, the greater of the two supply ends | at most 1 | 0.88146 |  | ff_1v98_m40 | 0.87253 | 0.88146 | met, extracted core |
| slowest bias line from EN to within 1% of its final value, with the tail-gate networks as load | at most 5 | 3.9656 | ns | ss_1v62_m40 | 3.0617 | 3.9656 | met, schematic |
| highest bias line while EN is low | at most 50 | 2.3211e-05 | mV | ss_1v62_85 | 4.4489e-06 | 2.3211e-05 | met, schematic |
| IREF pin voltage with 10 uA in, which leaves 0.32 V for a PMOS reference source at 1.62 V | at most 1300 | 1172 | mV | ss_1v62_85 | 1073.2 | 1172 | met, schematic |
| fundamental on the master's tracking-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 153.76 | mV | ss_1v62_85 vin=0.3 | 153.76 | 247.01 | missed, schematic |
| fundamental on the slave's tracking-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 153.81 | mV | ss_1v62_85 vin=0.3 | 153.81 | 247.11 | missed, schematic |
| fundamental on the master's latch-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 156.86 | mV | ss_1v62_85 vin=0.3 | 156.86 | 252.61 | missed, schematic |
| fundamental on the slave's latch-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 156.81 | mV | ss_1v62_85 vin=0.3 | 156.81 | 252.56 | missed, schematic |
| small-signal differential gain at 4.96 GHz | at least 2 | 3.0741 |  | ss_1v62_85 | 3.0741 | 4.7621 | met, schematic |
| correlation of the master's tracking-tail and latch-tail clocks, -1 in antiphase | at most -0.5 | -0.99031 |  | ss_1v62_m40 vin=1.2 | -0.99879 | -0.99031 | met, schematic |
| correlation of the slave's tracking-tail and latch-tail clocks, -1 in antiphase | at most -0.5 | -0.99031 |  | ss_1v62_m40 vin=1.2 | -0.99879 | -0.99031 | met, schematic |
| differential input resistance at VINP and VINN, 4.96 GHz, small signal at the operating point | at least 2 | 3.3877 | kohm | ff_1v98_m40 | 3.3877 | 4.2666 | met, schematic |
| differential input capacitance at VINP and VINN, 4.96 GHz, small signal at the operating point | at most 150 | 29.046 | fF | ff_1v98_m40 | 26.216 | 29.046 | met, schematic |
| Vds - Vdsat of the buffer's tail at the lowest point of the cycle, 4.96 GHz, at both ends of the drive range | at least 50 | 75.503 | mV | ss_1v62_85 vin=1.2 | 75.503 | 153.49 | met, schematic |
| differential duty cycle of one converter into the mixer load, from a square CML input | at least 47, at most 53 | 50 | % | ss_1v62_85 | 50 | 50 | met, schematic |
| highest LO output while EN is low | at most 50 | 0.04452 | mV | ss_1v62_85 | 0.024403 | 0.04452 | met, schematic |
| least drive at which the model divides at 4.96 GHz | at most 300 | 34.57 | mVpp | ff_1v98_m40 | 6.422 | 34.57 | met, model fitted on the extracted core |
| fundamental of the tracking-tail clock that the model fits at 300 mVpp, 4.96 GHz, the buffer loaded by the core | at least 100 | 145.4 | mV | ss_1v62_85 | 145.4 | 183.2 | met, model fitted on the extracted core |
| I/Q phase sigma of the core's tail and pair offsets from the kit's mismatch, 600 mVpp, the converters left out | at most 0.8 | 0.4376 | deg | ss_1v62_85 | 0.3857 | 0.4376 | met, model fitted on the extracted core |
| output frequency of the whole divider running free with no drive, which puts the sensitivity dip above the band | at least 2.75 | 2.501 | GHz | ss_1v62_85 | 2.501 | 3.61 | missed, extracted core, free run in the model's fit bench |
| least latch-pair width that holds 200 mV with the tail gates 100 mV toward hold, against the drawn 10 um | at most 10 | 5.676 | um | ss_1v62_85 | 2.215 | 5.676 | met, model fitted on the extracted core |
| share of the output noise power at the frozen master crossing from the load resistors, which shows that the poly resistors make noise | at least 1 | 17.142 | % | ff_1v98_m40 | 17.142 | 24.509 | met, extracted core, .noise estimate |

The 20 fixed-seed mismatch samples at tt (`python3 -m saldiv.tables VALUES --samples` on the same run's values, extracted core):

| Drive | Worst | Worst sample | rms of the 20 |
|---|---|---|---|
| 600 mVpp | 1.85 deg | 6 | 0.88 deg |
| 300 mVpp | 2.12 deg | 6 | 1.02 deg |

Both are inside the 3 degrees of their rows, and the 300 mVpp row has left `signoff/pending`. The rms at 300 mVpp is over the 0.7 degree that the plan aimed at.

At ss 1.62 V 85 C with low resistors (`signoff/saldiv_lowres.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least latch-pair width that holds 200 mV with the tail gates 100 mV toward hold, against the drawn 10 um | at most 10 | 11.14 | um | ss_1v62_85_rlow | 11.14 | 11.14 | missed, model fitted on the extracted core |
| output frequency of the whole divider running free with no drive, which puts the sensitivity dip above the band | at least 2.75 | 3.102 | GHz | ss_1v62_85_rlow | 3.102 | 3.102 | met, extracted core, free run in the model's fit bench |
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 282.5 | mV | ss_1v62_85_rlow | 282.5 | 282.5 | met, extracted core |
| least differential drive that divides at 4.96 GHz | at most 300 | 83.8 | mVpp | ss_1v62_85_rlow | 83.8 | 83.8 | met, extracted core |
| divides at 300 mVpp across 4.80 to 4.96 GHz | at least 1.999, at most 2.001 | 1.9999 |  | ss_1v62_85_rlow fin=4800000000.0 | 1.9999 | 2 | met, extracted core |
| fundamental on the master's tracking-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 131.43 | mV | ss_1v62_85_rlow vin=0.3 | 131.43 | 215.03 | missed, schematic |
| fundamental on the slave's tracking-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 131.44 | mV | ss_1v62_85_rlow vin=0.3 | 131.44 | 215.07 | missed, schematic |
| fundamental on the master's latch-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 134.63 | mV | ss_1v62_85_rlow vin=0.3 | 134.63 | 220.29 | missed, schematic |
| fundamental on the slave's latch-tail gate, single-ended, 4.96 GHz, at both ends of the drive range | at least 200, at most 300 | 134.63 | mV | ss_1v62_85_rlow vin=0.3 | 134.63 | 220.25 | missed, schematic |
| Vds - Vdsat of the buffer's tail at the lowest point of the cycle, 4.96 GHz, at both ends of the drive range | at least 50 | 62.041 | mV | ss_1v62_85_rlow vin=0.3 | 62.041 | 76.393 | met, schematic |

On the leakiest die, ff at 1.98 V and 85 C with low resistors and capacitors (`signoff/saldiv_leak.toml`, one EN-low run of the divide bench):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean VDD current with EN low, 1.0 to 4.9 ns, the reference on its own supply | at most 1000 | 206.4 | nA | ff_1v98_85_rlow ten=5e-09 tstop=5.2e-09 | 206.4 | 206.4 | met, extracted core |

The drawn core alone (`signoff/saldiv_core.toml`, DRC, LVS and extraction passed, area 807.06 um2), at tt, ss 1.62 V 85 C and ff 1.98 V -40 C:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 441.14 | mV | ss_1v62_85 | 441.14 | 534.67 | met, extracted core |

`signoff run` ended SIGNOFF PASS for the core and the leakage die, and SIGNOFF OPEN for the other two configurations: every row that missed is on `signoff/pending`, with its reason and the attempts behind it.
- model_agreement: the model is 2.5 dB off at tt, 3.0 dB at ss 1.62 V -40 C, 4.5 dB at ss 1.62 V 85 C and 1.5 dB at ff 1.98 V -40 C, against 2 dB (design review R7).
- clock_amplitude rows: the tail gates carry 154 to 199 mV at 300 mVpp over the four corners and 131 mV on the low-resistor die, under the 200 mV floor (R10).
- free_run: 2.50 GHz at ss 1.62 V 85 C and 2.74 GHz at ss 1.62 V -40 C, under 2.75 GHz (R11).
- supply_current_budget: 8.71 mA at tt against 7.2 mA (R15, R20).
- model_latch_width on the low-resistor die: 11.14 um against the drawn 10 um, where the transistors hold 282 mV (R5).
- ci.minutes: the CI run took 31.1 minutes against the specification's aim of 30 (R19).

Both planted faults of `signoff/saldiv.toml` and the layout fault of `signoff/saldiv_core.toml` were caught. The stretch row on supply pushing at every corner is printed against the typical budget and gates nothing: the edge moves by 254 ps/V at ss 1.62 V -40 C and 165 ps/V at ss 1.62 V 85 C.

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

- Each pair is split into fingers (four of 3 um for the tracking pair, four of 2.5 um for the latch pair) in common-centroid order, with dummies at both ends. The tracking pair sits in the middle of its row and the latch pair is split on either side of it, so both have one centroid.
- The two tails of a latch share one diffusion, with a dummy at each end. The two loads sit between two dummy resistors in one guard ring.
- The slave is the master mirrored about the core's axis. IP, IN, QP and QN run on met4 tracks of equal length, each between two VSS shields, and reach both latches through risers of equal span.
- Substrate taps surround every row. The ports are labelled on metal in the schematic's port order.

`signoff/saldiv_core.toml` checks DRC (the PDK's KLayout deck and Magic's full rules), LVS, a capacitance-only extraction, the area (807.06 um2 in the CI run of fae70d8) and the latch hold on the extracted core at tt, ss 1.62 V 85 C and ff 1.98 V -40 C. The other configurations take the same extraction in place of the core's schematic. The picture is generated by `make layout-png` (KLayout in batch, `layout/saldiv_core_png.py`) from that GDS.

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

`saldiv/model.py` is a behavioural model of the divider. Each latch is a tracking amplifier (gain R I_T / V_T, time constant R C) while its tracking tail conducts and a regenerative stage (tau_r = C / (I_L / V_L - 1/R)) while its latch tail conducts. The tail currents follow an EKV fit against their gate voltages, and the gates follow the buffer's fitted limiting gain against drive and frequency. The model integrates the master-slave loop over the input cycles and finds the least drive at which it divides. `benches/model.py` fits it at each corner from two block benches on the extracted core (`benches/model_clock.inc` and `benches/model_pairs.inc`, see `saldiv/fit.py`), then runs its own transistor bisection at 4.96 GHz from the model's prediction. The bench `model_fit` is the same command without the transistor runs, for the model's own rows: its sensitivity, the fitted tracking-tail clock at 300 mVpp, the I/Q phase sigma from the kit's mismatch of the core's tails and pairs, and the least latch-pair width that holds (the review's R5). Its clock bench also lets the whole divider run free with no drive, and prints that output frequency, which a row holds at 2.75 GHz or more so that the sensitivity dip lies above the band.

`benches/noise.py` estimates the additive phase-noise floor from `.noise` at the frozen master crossing. It is an estimate, because ngspice has no periodic noise analysis, and it leaves out the buffer's, the bias block's, the slave's and the converters' noise. It also prints the share of the output noise from the poly load resistors, which a row holds above 1 %.

`make sweep` runs the model bench from 3 to 6 GHz in 250 MHz steps at tt and ss 1.62 V 85 C, outside CI, and writes `doc/sensitivity_sweep.csv` with every point, failures too. The committed sweep is `make sweep` at 0625af6, on the design before the rebalancing, and was not run again. `make plots RUN="make test at COMMIT" SWEEP_RUN="make sweep at COMMIT"` makes the datasheet's PNGs from a CI run's values, the sweep and a divide run, and names those runs in their footers. The datasheet is `doc/datasheet.md`.

## Benches

| Bench | Kind | What it runs | CPU time at tt |
|---|---|---|---|
| divide | deck | whole divider, 4.96 GHz, EN rises at 2 ns, 26 ns at 1 ps; at 300 mVpp in the mismatch row, 14 ns | 316 s for three drives |
| band | deck | whole divider at 300 mVpp, 4.80, 4.88 and 4.96 GHz, EN at 2 ns, 14 ns | 167 s for three frequencies |
| sensitivity | command | bisection on drive at 4.96 GHz, up to 8 runs of 25 ns | 207 s (2 runs, since the floor of 40 mVpp divides) |
| model | command | the two fit benches, the model, and a transistor bisection from the model's prediction | 735 s (5 transistor runs) |
| model_fit | command | the two fit benches (with the whole divider's free run) and the model alone | 287 s |
| pushing | deck | two whole dividers on one VCO at VDD and VDD + 50 mV, from the enabled operating point, 10 ns | 123 s |
| noise | command | a transient to the master crossing, the frozen operating point and `.noise` | 30 s |
| hold | deck | both latches held, tail gates 100 mV toward hold, two stored states | 7 s |
| tails | deck | bias, buffer, core and converters at 1.62 V and 1.98 V side by side, with a replica of each tail, 14 ns | 172 s |
| bias | deck | bias block with the buffer's gate networks and the converters' tails as load | 4 s |
| buffer | deck | buffer on the bias block with the latch tails as load, at 300 mVpp, 600 mVpp and 1.2 Vpp | 13 s |
| c2c | deck | one converter into the mixer load | 8 s |
| divide_off | deck (`signoff/saldiv_leak.toml`) | the divide bench stopped at 5.2 ns, just after EN rises at 5 ns | 22 s at ff 1.98 V 85 C |

Every bench that holds the core simulates the core's extraction. The CPU times are user plus system time of `signoff sim signoff/saldiv.toml BENCH --corner tt --samples 0 -j 1`, taken with `/usr/bin/time` on a clean clone of fae70d8 after its CI run. The twelve benches of `signoff/saldiv.toml` ran four at a time on the eight cores, so each reads somewhat higher than it would alone, and divide_off ran alone. Transistor runs take longer at the slow corners, and the bisections take more runs there (8 runs for the sensitivity at ff 1.98 V -40 C, 5 to 7 for the model's bisection at every corner in the CI run). The divide bench's 26 ns leave room for a 20 ns settling figure with eight lock cycles after it, and the shorter runs elsewhere judge only a locked divider.

The measurements of the divide and band benches are in `saldiv/measure.py`, the supply pushing in `saldiv/pushing.py`, the bisection in `saldiv/sim.py`, the model's fits in `saldiv/fit.py` and the noise conversion in `saldiv/noise.py`. Each has tests in `tests/`.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/master_latch_clock_in_phase.patch` | the master's latch-tail capacitor taken from the buffer output that drives its tracking tail | `clock_antiphase_master` of the buffer bench |
| `tests/faults/master_inputs_swapped.patch` | the master's input risers reach the wrong slave tracks in the layout script, so the loop loses its inversion | LVS of `signoff/saldiv_core.toml` |
| `tests/faults/tracking_mims_tenth.patch` | the buffer's tracking-tail coupling capacitors drawn 0.8 um square instead of 8.0 um | `model_clock_amplitude_300mv`, the tracking-tail clock that the model fits (11.9 mV against at least 100 mV at tt in a `signoff sim` run of the patched copy, before the CI run) |

## Crossed corners

`make crossed` runs the block benches, the divider and the supply pushing bench, outside CI, at the crossings of supply, temperature, process and passives that the locked corners leave out (`crossed/saldiv_crossed.toml`). Its last run, `make crossed` at aa770bd on the rebalanced design, met every row at every crossing but the clock's 200 mV floor at 300 mVpp, which is pending at the locked corners too. EN low draws at most 205 nA (ff 1.98 V 85 C, low resistors), and the supply pushing reaches -355 ps/V on the slow, cold die with low resistors, where the LO lines also rise in 94 ps. `doc/crossed_corners.md` keeps the figures and the failures that the crossings found on the way.