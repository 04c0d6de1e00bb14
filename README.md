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

RESULTS_TABLE

At ss 1.62 V 85 C with low resistors (`signoff/saldiv_lowres.toml`):

LOWRES_TABLE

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

| Bench | Kind | What it runs | CPU time of one run at tt |
|---|---|---|---|
| divide | deck | whole divider, 4.96 GHz, EN rises at 5 ns, 40 ns at 1 ps | 105 s |
| band | deck | whole divider at 300 mVpp, 4.80, 4.88 and 4.96 GHz | 96 s for each frequency |
| sensitivity | command | bisection on drive at 4.96 GHz, 8 runs of 25 ns | 393 s |
| hold | deck | both latches held, tail gates 100 mV toward hold, two stored states | 2 s |
| tails | deck | bias, buffer, core and converters at 1.62 V and 1.98 V side by side | 165 s |
| bias | deck | bias block with the buffer's gate networks as load | 5 s |
| buffer | deck | buffer with the latch tails as load | 10 s |
| c2c | deck | one converter into the mixer load | 5 s |

The CPU times are from `signoff sim` runs of each bench at tt on this machine. The plan budgeted about 30 s for a 40 ns divide run, and the schematic run takes about three times that. CI_TIME

The measurements of the divide and band benches are in `saldiv/measure.py`, and the bisection in `saldiv/sim.py`. Both have tests in `tests/`.
