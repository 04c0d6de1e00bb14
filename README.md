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

## Results

The tables below are `spec/table.md` from the last CI run (`build/signoff/saldiv/spec/table.md` and `build/signoff/saldiv_lowres/spec/table.md`). Every figure comes from the schematic netlists, with junction areas and estimated wire loads, because the core is not drawn yet. "Worst" is the worst value over the corners (tt, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V -40 C) and the drives and frequencies that a row sweeps.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input over output frequency, 4.96 GHz, nominal drive | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| input over output frequency, 4.96 GHz, nominal drive | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic |
| least differential drive that divides at 4.96 GHz, latches extracted | at most 300 | 110 | mVpp | tt | 66.2 | 110 | met on the schematic |
| divides at 300 mVpp across 4.80 to 4.96 GHz, latches extracted | at least 1.999, at most 2.001 | 2.0002 |  | ss_1v62_m40 fin=4960000000.0 | 1.9999 | 2.0002 | met on the schematic |
| I/Q phase error, untrimmed, latches extracted | at most 2 | 0.011665 | deg | ss_1v62_85 | 0.0021379 | 0.011665 | met on the schematic |
| worst I/Q phase error of 20 mismatch samples, untrimmed, latches extracted | at most 3 | 1.57 | deg | tt sample 18 | 0.014079 | 1.57 | met on the schematic |
| I duty cycle at the differential crossing into the mixer load | at least 47, at most 53 | 50.005 | % | ss_1v62_m40 | 50 | 50.005 | met on the schematic |
| Q duty cycle at the differential crossing into the mixer load | at least 47, at most 53 | 50.001 | % | ss_1v62_m40 | 49.999 | 50.001 | met on the schematic |
| from EN to outputs at half the input frequency with I leading Q | at most 20 | 5.2731 | ns | ss_1v62_m40 | 2.8307 | 5.2731 | met on the schematic |
| mean VDD current, 4.96 GHz, nominal drive, mixer load | at most 12 | 7.3685 | mA | tt | 7.3685 | 7.3685 | met on the schematic |
| model against transistors, sensitivity at 4.96 GHz, magnitude of the difference | at most 2 |  | dB |  |  |  | not measured |
| additive phase-noise floor at 3 MHz offset, an estimate from .noise | at most -145 |  | dBc/Hz |  |  |  | not measured (stretch) |
| highest input frequency at which the model divides at nominal drive | at least 5.5 |  | GHz |  |  |  | not measured (stretch) |
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 472.1 | mV | ss_1v62_85 | 472.1 | 547.94 | met on the schematic |
| input over output frequency at 1.2 Vpp drive | at least 1.999, at most 2.001 | 2 |  | ff_1v98_m40 vin=1.2 | 2 | 2 | met on the schematic |
| I/Q phase error at 1.2 Vpp drive | at most 2 | 0.00927 | deg | ss_1v62_85 vin=1.2 | 0.0007522 | 0.00927 | met on the schematic |
| I duty cycle at 1.2 Vpp drive | at least 47, at most 53 | 50.003 | % | ss_1v62_85 vin=1.2 | 50 | 50.003 | met on the schematic |
| Q duty cycle at 1.2 Vpp drive | at least 47, at most 53 | 49.999 | % | ff_1v98_m40 vin=1.2 | 49.999 | 50.001 | met on the schematic |
| mean VDD current at 1.2 Vpp drive | at most 12 | 7.616 | mA | tt vin=1.2 | 7.616 | 7.616 | met on the schematic |
| I/Q phase error at 300 mVpp drive | at most 2 | 0.043826 | deg | ss_1v62_m40 vin=0.3 | 0.00097281 | 0.043826 | met on the schematic |
| worst I/Q phase error of 20 mismatch samples at 300 mVpp drive | at most 3 | 2.0109 | deg | tt vin=0.3 sample 16 | 0.02836 | 2.0109 | met on the schematic |
| I duty cycle at 300 mVpp drive | at least 47, at most 53 | 50.005 | % | ss_1v62_85 vin=0.3 | 50 | 50.005 | met on the schematic |
| Q duty cycle at 300 mVpp drive | at least 47, at most 53 | 50.005 | % | ss_1v62_m40 vin=0.3 | 49.999 | 50.005 | met on the schematic |
| from EN to outputs at half the input frequency with I leading Q, 300 mVpp drive | at most 20 | 5.4763 | ns | ss_1v62_m40 vin=0.3 | 3.2322 | 5.4763 | met on the schematic |
| clocked mean tail current at 1.98 V against 1.62 V, half the difference over the mean | at least -20, at most 20 | 10.666 | % | ff_1v98_m40 | 8.5337 | 10.666 | met on the schematic |
| slowest bias line from EN to within 1% of its final value, with the tail-gate networks as load | at most 5 | 3.2941 | ns | ss_1v62_85 | 2.3106 | 3.2941 | met on the schematic |
| highest bias line while EN is low | at most 50 | 2.3211e-05 | mV | ss_1v62_85 | 4.4489e-06 | 2.3211e-05 | met on the schematic |
| single-ended clock amplitude on a tracking-tail gate, 4.96 GHz, at both ends of the drive range | at least 100, at most 300 | 117.81 | mV | ss_1v62_85 vin=0.3 | 117.81 | 277.19 | met on the schematic |
| single-ended clock amplitude on a latch-tail gate, 4.96 GHz, at both ends of the drive range | at least 100, at most 300 | 116.13 | mV | ss_1v62_85 vin=0.3 | 116.13 | 269.6 | met on the schematic |
| small-signal differential gain at 4.96 GHz | at least 2 | 2.8576 |  | ss_1v62_85 | 2.8576 | 3.5783 | met on the schematic |
| differential duty cycle of one converter into the mixer load, from a square CML input | at least 47, at most 53 | 50 | % | ss_1v62_m40 | 50 | 50 | met on the schematic |
| highest LO output while EN is low | at most 50 | 0.0023849 | mV | ss_1v62_85 | 0.00074535 | 0.0023849 | met on the schematic |

At ss 1.62 V 85 C with low resistors (`signoff/saldiv_lowres.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held difference of either stored state, tail gates 100 mV past their bias toward hold | at least 200 | 314.76 | mV | ss_1v62_85_rlow | 314.76 | 314.76 | met on the schematic |
| least differential drive that divides at 4.96 GHz | at most 300 | 241.2 | mVpp | ss_1v62_85_rlow | 241.2 | 241.2 | met on the schematic |
| divides at 300 mVpp across 4.80 to 4.96 GHz | at least 1.999, at most 2.001 | 1.9999 |  | ss_1v62_85_rlow fin=4880000000.0 | 1.9999 | 1.9999 | met on the schematic |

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
| `saldiv_buffer` | `xschem/saldiv_buffer.sch` | MIM-coupled, resistor-loaded NMOS pair that limits, and the four MIM and res_high_po networks onto the tail gates |
| `saldiv_latch` | `xschem/saldiv_latch.sch` | res_high_po loads, tracking pair, cross-coupled latch pair, tracking tail and latch tail |
| `saldiv_core` | `spice/saldiv_core.spice` | master and slave latches |
| `saldiv_c2c` | `xschem/saldiv_c2c.sch` | NMOS pair, MIM coupling into self-biased first stages, equal inverter chains for both outputs |
| `saldiv` | `spice/saldiv.spice` | the top level, with estimated wire loads between the blocks |

Design failures met on the way are kept in `doc/failures/`, and the plan's review in `doc/design_review.rst`.

## Use

The project needs ngspice, xschem, the sky130A PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

Run the divider at typical and print its figures:

```
make typical
```

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the packages, builds the netlists from the schematics and runs `make test`.

## Benches

| Bench | Kind | What it runs | Time of one run at tt |
|---|---|---|---|
| divide | deck | whole divider, 4.96 GHz, EN rises at 5 ns, 40 ns at 1 ps | 65 s |
| band | deck | whole divider at 300 mVpp, 4.80, 4.88 and 4.96 GHz | 59 to 64 s for each frequency |
| sensitivity | command | bisection on drive at 4.96 GHz, 8 runs of 25 ns | 302 s |
| hold | deck | both latches held, tail gates 100 mV toward hold, two stored states | 1 s |
| tails | deck | bias, buffer, core and converters at 1.62 V and 1.98 V side by side | 78 s |
| bias | deck | bias block with the buffer's gate networks as load | 1 s |
| buffer | deck | buffer with the latch tails as load | 2 s |
| c2c | deck | one converter into the mixer load | 4 s |

The times are the wall time of each single-threaded run of the schematic netlists in the last CI run, taken from the run folders' file times while eight runs shared the 8 cores. The plan budgeted about 30 s for a 40 ns divide run, and the schematic run takes about twice that. The whole CI run took 15.5 minutes (94 CPU minutes). The divide bench took about 51 of those CPU minutes, most of it in the 20 mismatch samples at two drives, and the sensitivity bench about 20.

The measurements of the divide and band benches are in `saldiv/measure.py`, and the bisection in `saldiv/sim.py`. Both have tests in `tests/`.
