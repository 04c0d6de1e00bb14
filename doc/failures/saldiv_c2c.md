# saldiv_c2c design failures

Block figures come from ngspice runs of the converter's schematic netlist in its own bench. Divider figures come from the divide bench, in which the core is the extracted layout and the converters are schematic. Development decks are copies of those benches with the stated change, and no bench repeats them.

The converter is an NMOS pair with resistor loads and a cross-coupled NMOS pair on its outputs, AC coupled through MIM capacitors into two self-biased first stages. Each first stage drives its LO line's driver directly, so a line passes two CMOS stages. The drivers' PMOS take their supply through one PMOS switch (MH), which is off while EN is low.

## Sizes

| Device | Size | Reason |
|---|---|---|
| M1, M2 | 6/0.15 um, 3 fingers | input load on the core, 10 fF a side |
| MT | 28/1 um, 14 fingers | 840 uA, long for a small threshold part in the phase sigma |
| RL1, RL2 | res_high_po 2 x 8.7 um, 1.62 kohm at tt | swing at ss -40 C, wide for matching |
| MX1, MX2 | 3/0.15 um | gain of the pair at ss -40 C, loop gain below one |
| MTX | 6/1 um, 3 fingers | 180 uA |
| CCP, CCN | MIM 12 x 12 um, 295 fF at tt | less of the swing lost on the first stage's gate |
| RFP, RFN | res_high_po 0.69 x 14 um, 7.1 kohm at tt | self-bias of the first stage, wide for matching |
| MP1, MN1, ME | 24, 16 and 24 um | first stage, NAND with EN, MN1 set for the single-ended duty with the converter extracted |
| MPD, MND | 22.5 and 10 um | driver, rise at ss -40 C and single-ended duty |
| MH | 192 um, 48 fingers | driver supply switch |
| MDC2C | 6/1 um, 3 fingers, in the bias block | NB_C2C diode at 60 uA a 2 um finger, the tails' length |
| MPC2C | 6 x 2/0.2 um, in the bias block | 180 uA, so NB_C2C settles within 5 ns under the long tails |

## Four CMOS stages moved with the supply

The first converter had a self-biased first stage and three inverters on each side. It drew 1.78 mA, and its block bench delay moved by -132 ps/V at tt (`signoff sim signoff/saldiv.toml c2c --corner tt --samples 0 --at vdd=1.8,1.85`), most of it in the three inverters. With EN low, the off PMOS of the second and last inverters leaked 1.90 uA per converter at ff 1.98 V 85 C (`signoff sim crossed/saldiv_crossed.toml c2c --corner ff_1v98_85_rlow --samples 0`). A PMOS of 1 um at L = 0.15 um leaks 57 nA there, and two in series leak 1.2 nA (development deck).

Fix: the three inverters were replaced by one driver a side, and the drivers' PMOS sources go to VDRV behind MH. While EN is low the first stage parks its output at VDD, the driver PMOS is off, and MH is off in series with it.

## The pair could not drive a first stage at the slow corners

A two-stage converter with a 9-unit tail, a cross pair of 2 um on 3 units, a 7 um coupling MIM and a 14 um driver gave -81 ps/V and 1.48 mA in the block bench at tt. Behind the core it was too slow. The divide bench at ss 1.62 V -40 C and 600 mVpp gave a 95 ps rise and an 83 ps fall, and at ss 1.62 V 85 C the single-ended duty was 54.6 % (`signoff sim signoff/saldiv.toml divide --corner ss_1v62_m40 --samples 0 --at vin=0.6`, and the same at ss_1v62_85). At ss -40 C the first stage self-biases near both thresholds, so its gain at 2.48 GHz is about 2. At 300 mVpp its output swung only 0.15 to 1.23 V, and the driver followed that slow edge. More swing from the pair is not free, because RL and the coupled gate capacitance settle in about 140 ps (at tt the drains swung 0.4 V of their 0.9 V IR drop), and a larger RL runs the pair out of headroom at 1.62 V.

We tried a third CMOS stage (half the first stage, NAND with EN). At ss -40 C it amplified the small swing of the first stage instead of switching, like the second inverter of the first converter, and the divide bench gave 70 % single-ended duty at all three drives. A wider PMOS in that stage held its output high (development deck). A second AC-coupled, self-biased stage did not reach the rails at ss -40 C either. Both were dropped.

Fix: the gain was added in the CML part, whose delay does not move with the supply. The cross-coupled pair MX1 and MX2 (loop gain below one, no hysteresis in a DC sweep at the four corners), the tail going from 8 to 12 units, the first stage widened from 17/8/16 um to 24/12/24 um and the driver sized on the divide bench took the ss -40 C rise to 76 ps at worst. The block bench alone is not a guide here. Its 40 ps input edges gave a 67 ps rise at ss -40 C for a converter that rose in 95 ps behind the core.

## Driver ratio against corners

The single-ended duty at VDD/2 is set by where the driver's threshold lies against the first stage's self-bias. With MPD 22.5 um and MND 7.5 um the divide bench gave 53.4 % at ff 1.98 V -40 C and 300 mVpp, and 51.4 % at ss 1.62 V -40 C and 600 mVpp (development decks made from the divide runs).

Fix: MND goes to 10 um, which gave 51.3 % and 49.0 % there.

## Earlier failures

The self-bias was first opened with a transmission gate in series with the feedback resistor. At ss 1.62 V -40 C the gate conducted only while the first-stage output was low, and the single-ended duty fell to 35 %. The resistor is tied directly from output to input, and the first stage is a NAND with EN.

With the EN device at the bottom of the first stage, the node between the two NMOS charged to about one threshold below VDD while disabled. A small PMOS driven by EN pulls that node to VDD.

Sizes found with single-finger devices lost about 20 ps and 0.2 mA once the wide devices were split into fingers, because the kit model bins on finger width. Sizing is done on the fingered netlist.

## Results

Divide bench, from `signoff sim signoff/saldiv.toml divide --corner C --samples 0 -j 1` at 9cab724, with the extracted core and the converters' schematic. Each figure is the worst over the three drives (300 mVpp, 600 mVpp, 1.2 Vpp) and the four LO lines. The figures in brackets are the same runs at 4e65ecf at the two slow corners, and the CI run of fae70d8 elsewhere.

| Corner | Rise | Fall | Duty at VDD/2 | Supply at 600 mVpp | Settle |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 43.9 ps | 27.8 ps | 51.30 to 51.43 % | 8.75 mA (8.71) | 4.9 ns |
| ss, 1.62 V, -40 C | 57.4 ps (74.8) | 32.5 ps (42.2) | 48.73 to 48.89 % (48.84 to 48.90) | 7.36 mA (7.29) | 5.8 ns |
| ss, 1.62 V, 85 C | 67.5 ps (65.2) | 37.9 ps (38.4) | 50.24 to 50.39 % (50.70 to 50.76) | 7.49 mA (7.64) | 5.6 ns |
| ff, 1.98 V, -40 C | 37.1 ps | 23.9 ps | 51.50 to 51.56 % (at most 51.62) | 10.16 mA | 3.8 ns |

Every row of the divide bench is met at the three drives and four corners but the 7.2 mA budget, which was missed before. The differential duty stays within 49.99 to 50.01 %. The slowest rise is now at ss 1.62 V 85 C, where the converter draws a little less than before, and it is 12.5 ps inside the 80 ps row.

In the whole divider at tt and 600 mVpp the LO I edge, taken against the VCO's zero crossing and folded modulo one input period, moves by -98.2 ps/V (`signoff sim signoff/saldiv.toml pushing --corner tt --samples 0 -j 1` at 9cab724), against -98.5 ps/V in the CI run of fae70d8 and the 100 ps/V row. With EN low at ff 1.98 V 85 C and low resistors and capacitors the whole divider draws 206.6 nA (`signoff sim signoff/saldiv_leak.toml divide_off --samples 0 -j 1` at 9cab724), against 206.4 nA before.

The converter's block bench biased its tail from its own 2/0.25 um diode, which no longer mirrored the 1 um tails, and the bias bench still loaded NB_C2C with the old 0.25 um tails. Both benches repeated the converter's sizes by hand, the hazard of the design review's R24, and both were given the 1 um length at f51140f (the c2c bench's diode is now 2/1 um, two copies). Before that, in `signoff sim signoff/saldiv.toml c2c --corner C --samples 0 -j 1` at 9cab724 the tail ran short (1.59 mA at tt). Its rows are still met at every corner, with a differential duty of 50.00 to 50.01 % and parked outputs of at most 0.048 mV (ss 1.62 V 85 C), and its delay and current described the converter only with a 2/1 um diode. The table below comes from a development copy of the bench with that diode, at V and V+0.05 (V-0.05 at 1.98 V). Delay is from the input crossing to the LO crossing, the mean of the rising and falling edges, and pushing is its change over the 50 mV. The figures in brackets are the committed bench before this change.

| Corner | Delay | Pushing | Current | Input C |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 114.4 ps (112.5) | -82 ps/V (-85) | 2.03 mA (2.03) | 10.0 fF |
| ss, 1.62 V, -40 C | 166.9 ps (166.8) | -192 ps/V (-197) | 1.65 mA (1.66) | 10.5 fF |
| ss, 1.62 V, 85 C | 153.5 ps (150.2) | -146 ps/V (-134) | 1.67 mA (1.74) | 9.6 fF |
| ff, 1.98 V, -40 C | 81.7 ps (76.6) | -53 ps/V (-57) | 2.47 mA (2.51) | 9.9 fF |

The first converter gave 141.3 ps, -132 ps/V and 1.78 mA at tt in the same bench. With EN low at ff 1.98 V 85 C and low resistors and capacitors the converter's own bench gave 104 nA before this change (`signoff sim crossed/saldiv_crossed.toml c2c --corner ff_1v98_85_rlow --samples 0`), which was not run again.

## Delay spread between I and Q copies

The 20-sample run at tt (`signoff sim signoff/saldiv.toml c2c --corner tt --samples 20`) gives a sigma of 1.16 ps for the mean of the rising and falling delays. Most of it is the bench's own bias diode, whose mismatch moves the tail current and which the I and Q converters share in the divider. 5 % more bias current shortens the delay by 0.86 ps. Rerun with NB_C2C held at its nominal 0.920 V (development deck, the same 20 samples), the sigma is 0.47 ps, over the 0.28 ps share of the phase budget. The skew between rising and falling delays has a sigma of 0.50 ps and cancels in the mean phase.

## Phase sigma of the converters

The model's phase sigma row is to hold the core, the buffer and both converters in quadrature. The converters' share is `python3 -m saldiv.spread`, sqrt(2) times one copy's sigma of its mean delay at 2.48 GHz, run as a command bench through `signoff sim` with the cells, extracted core and four corners of `signoff/saldiv.toml`. It is a schematic figure. With the sizes before this change (4e65ecf) the converters gave 0.66 degree at tt, 1.35 at ss 1.62 V -40 C, 0.73 at ss 1.62 V 85 C and 0.62 at ff 1.98 V -40 C, so the divider would miss 0.8 degree at both slow corners. We aimed at 0.6 degree or less at every corner, which leaves the whole divider a little under 0.8.

At ss 1.62 V -40 C the pair's tail MT gave 1.13 degrees alone. The first stage's NMOS and PMOS followed with 0.33 and 0.29 degree a side, then the feedback resistors with 0.22 and the driver NMOS with 0.14. At tt and ff 1.98 V -40 C the cross pair's tail (0.26 and 0.33), RF (0.27 a side) and the loads RL (0.16 to 0.20 a side) came first.

### Why the delay follows the swing

At ss 1.62 V -40 C the supply is only a little above the sum of the two thresholds, so the self-biased first stage is a linear amplifier with a gain of about 1.8 at 2.48 GHz. In the spread deck its input swung 0.68 Vpp and its output 1.25 Vpp of the 1.62 V supply, against 1.69 Vpp of 1.8 V at tt. The driver switches on that partial, slow swing, so its delay follows the swing, and the swing follows the pair's current. A threshold step on MT moved the mean delay by 0.53 ps per mV there. The first stage's own thresholds move its transconductance, which is why MN1 and MP1 count at the slow corners and hardly at ff.

For a tail in strong inversion at a fixed current, the current moves by 2/Vov per volt of threshold, and Vov goes as sqrt(L/W). The tail's part therefore scales as 1/L whatever its width. Four times the gate area gave MT 0.545 degree as 48/0.5 um and 0.241 as 24/1 um. What is left after the tails only shrinks with more swing into the first stage.

### Attempts

Each line is one development run of the spread deck at ss 1.62 V -40 C on a copy of the netlist with the stated change, measured by the method of `saldiv.spread`. The NB_C2C diode always has the tails' length, and until the last line it carries 60 uA. "First stage" gives the NMOS and the PMOS part of one side.

| Change against the previous sizes | Converters (deg) | MT (deg) | First stage (deg) | Note |
|---|---|---|---|---|
| none | 1.350 | 1.132 | 0.329, 0.288 | |
| MT 48/0.5, MTX 20/0.5, MDC2C 4/0.5 um | 0.905 | 0.545 | 0.322, 0.283 | NB_C2C settles in 6.3 ns |
| the same, RF 0.69 um wide at its resistance | 0.887 | 0.554 | 0.333, 0.294 | RF 0.224 to 0.108 |
| and the first stage 1.5 times as wide | 0.933 | 0.637 | 0.324, 0.289 | gates take swing from CC |
| and CC 10 um square instead | 0.812 | 0.528 | 0.297, 0.258 | |
| and MT at 900 uA instead | 0.670 | 0.345 | 0.272, 0.243 | 0.16 mA more a converter |
| MT 24/1, MTX 10/1, MDC2C 2/1 um, RF 0.69 wide, CC 10 | 0.641 | 0.241 | 0.287, 0.249 | the widths kept |
| the same with RL 2 um wide | 0.645 | 0.244 | 0.291, 0.253 | |
| and 14 units of current in MT, 3 in MTX | 0.628 | 0.201 | 0.291, 0.252 | the same 1.02 mA |
| or RL 15 % higher | 0.612 | 0.226 | 0.274, 0.240 | |
| or CC 12 um square | 0.623 | 0.242 | 0.278, 0.242 | |
| or the first stage at L = 0.18 um | 0.732 | 0.314 | 0.308, 0.291 | slower, rise 64 ps |
| 14 and 3 units, RL 15 % higher and CC 12 together | 0.569 | 0.174 | 0.263, 0.229 | adopted |
| and 15 units in MT | 0.542 | 0.141 | 0.253, 0.220 | 60 uA more a converter |
| or 15 units in MT, 2 in MTX | 0.581 | 0.163 | 0.273, 0.237 | with the final bias leg |

At the other corners the 1 um tails with 2 um wide loads read 0.336 degree at tt, 0.466 at ss 1.62 V 85 C and 0.255 at ff 1.98 V -40 C, and 0.310, 0.447 and 0.221 with the tail split, the higher RL and CC 12 um square added. With the final bias leg and RF at 14 um the same sizes read 0.579 degree at ss 1.62 V -40 C in the development run and 0.590 through `signoff sim`.

The long tails put 68 um2 of gate on NB_C2C for both converters, four times as much as before. A development copy of the bias bench with the tails at their new sizes (the bench's own stand-ins are still 0.25 um long) settled NB_C2C in 9.7 ns at ss 1.62 V -40 C on the old 60 uA leg, and in 4.6 ns there and 5.1 ns at ss 1.62 V 85 C on 120 uA. On 180 uA (MPC2C six units, MDC2C three 2/1 um fingers) NB_C2C settles in 2.4 to 3.2 ns at the four corners. The slowest line is then VB_TRK at 4.13 ns (ss 1.62 V -40 C), against 3.97 ns before, because PGATE carries four more PMOS units. The bias block draws 0.50 mA at tt in that bench, 0.10 mA more than before.

### Adopted sizes

- MT 28/1 um and MTX 6/1 um, in 2 um fingers, carry 840 and 180 uA, the same 1.02 mA as before. At L = 1 um MT gives 0.19 degree at ss 1.62 V -40 C, and the tail node's lowest point there is 0.31 V against 0.33 V before. The 14 to 3 split gives the first stage the most swing (15 to 2 gave no more).
- RL 2 x 8.7 um is 1.62 kohm at tt, 14 % higher for swing at ss 1.62 V -40 C, and twice as wide. Its part at tt and ff 1.98 V -40 C is a quarter of what it was.
- CC 12 um square (295 fF at tt) with the tail split and the higher RL lifts the first stage's input swing at ss 1.62 V -40 C from 0.68 to 0.74 Vpp and its output from 1.25 to 1.38 Vpp (spread deck). With RF it sets a 2.1 ns time constant at tt, and the divider still settles within 5.8 ns.
- RFP and RFN, 0.69 x 14 um, are 7.1 kohm at tt against 7.2 before, and their head and body mismatch halves.
- More current in MT would buy more margin (0.54 degree at 60 uA more a converter) but is not needed for the row, and the supply budget is already missed.

The converters' share, from `signoff sim` of the spread bench at each corner with `--samples 0` at 9cab724 (schematic converters), and the whole divider with the core's 0.39 to 0.44 degree from the model_phase_sigma row of the CI run of fae70d8 (model fitted on the extracted core):

| Corner | Converters before | Converters after | One converter after | Buffer | Whole divider after |
|---|---|---|---|---|---|
| tt | 0.662 deg | 0.313 deg | 0.248 ps | 0.165 deg | 0.54 deg |
| ss 1.62 V -40 C | 1.350 deg | 0.590 deg | 0.467 ps | 0.169 deg | 0.75 deg |
| ss 1.62 V 85 C | 0.727 deg | 0.449 deg | 0.356 ps | 0.170 deg | 0.65 deg |
| ff 1.98 V -40 C | 0.622 deg | 0.222 deg | 0.176 ps | 0.173 deg | 0.48 deg |

At ss 1.62 V -40 C the first stage still gives 0.27 and 0.24 degree a side, MT 0.19 and the driver NMOS 0.12. A further cut needs more swing into the first stage, or a first stage that switches rather than amplifies at that corner.

## Smaller core swing

The present core swings each output by about 0.5 V at ss 1.62 V -40 C and 300 mVpp (1.0 Vpp differential). The block bench driven by square inputs with 80 ps edges (`--at vsw=V --at edge=80p`) switches and keeps 50.0 % differential duty down to 0.3 Vpp differential at the four corners. At ss 1.62 V -40 C the LO lines reach only 1.0 V at 0.3 Vpp and 1.42 V at 0.4 Vpp, and rise in 89 ps at 0.5 Vpp and 71 ps at 0.6 Vpp (development deck made from the block bench). A core that swings less than about 0.6 Vpp differential at that corner will therefore need more gain in the converter's pair.

## The drawn converter

`layout/saldiv_c2c.tcl` draws one converter, and the divider places it twice (I and Q), so the two copies match by construction. The cell is 76.0 by 38.6 um, 2933.1 um2 as printed by `signoff run signoff/saldiv_c2c.toml`. It passes the PDK's KLayout DRC and Magic's full rules, and LVS matches the schematic with CW1 and CW2 removed.

- The cell's axis is the VSS rail. The LOP half (MIM, feedback resistor, first stage, driver, its half of the header and its park devices) is drawn once above the axis, and the LON half is its copy turned upside down, so both lines carry the same wire. In the extraction LOP and LON carry 8.9 fF each, AP and AN 13.9 fF, GP 21.2 and GN 21.4 fF, and FP and FN 10.2 fF.
- The drivers' PMOS and the header sit against the VDD rails at the cell's top and bottom edges, and the drivers' NMOS against the VSS rail on the axis. Each PMOS row holds half of the header (24 fingers) left of the first stage, and one VDRV riser joins the halves across the axis.
- The input pair, the tail row and the cross pair stand side by side on the axis with dummies at both ends of each row. Three fingers a side have no exact common centroid in one row, so the pair is two mirror-image islands (A B B and A A B), whose centroids lie 0.03 um apart. The cross pair is one island that shares its TAILX strip.
- The loads are one guard ring of dummy, XRL1, XRL2 and dummy. DP and DN reach the MIMs on met4 lines 3 um apart and symmetric about the axis, and they carry 28.6 and 29.3 fF. The difference comes from the pair and cross rows, which are common-centroid rather than mirror images.
- INP and INN are met4 pins on the left edge at 0.64 and 1.92 um below the top edge, with a VSS shield between and below them. LOP and LON are met3 pins on the right edge, mirror images about the axis. EN and NB_C2C are met3 pins on the bottom edge.

### Layout failures

- The pfet generator draws its gate heads 0.045 um further out than the nfet's, past the bars with which `row` merges neighbouring heads. Every pfet row left notches 0.15 um wide (73 poly.2 and 71 li.3 errors in KLayout). `pfet_heads`, appended to `layout/draw.tcl`, widens the bars for pfet fingers only, and the core's GDS is unchanged (compared with KLayout's LayoutDiff).
- Fingers of two gates whose heads face the same side cannot share an island at the 0.48 um pitch (the foot beside XMN1, the header beside XMPD). They are separate islands.
- The MIM generator contacts the bottom plate on met4 beside the top plate, which blocked GP's exit on met4. The script erases that contact. The first erase left met4 slivers (m4.1), so it now starts 0.3 um past the top plate's contacts.
- The resistor was first turned next to the MIM, and the selection that moved it took part of the MIM along (LVS counted four MIMs). It is now drawn clear of the cell and moved into place.

### Rows after extraction

The converter's own bench, `signoff sim signoff/saldiv.toml c2c --corner C --samples 0 -j 1` at 3a8b549 (layout of 372949c), against the schematic figures above and in the datasheet (CI run of fe04751 for the duty and the parked output). The later commits move only the LOP and LON labels.

| Corner | Duty, extracted | Duty, schematic | Delay, extracted | Delay, schematic | Current, extracted | Current, schematic | Input C, extracted | Input C, schematic | Parked output, extracted | Parked output, schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 49.983 % | 50.002 % | 146.0 ps | 114.4 ps | 2.24 mA | 2.03 mA | 15.0 fF | 10.0 fF | 0.026 mV | 0.037 mV |
| ss, 1.62 V, -40 C | 50.007 % | 50.002 % | 217.4 ps | 166.9 ps | 1.64 mA | 1.65 mA | 15.0 fF | 10.5 fF | 0.023 mV | 0.033 mV |
| ss, 1.62 V, 85 C | 49.986 % | 49.997 % | 194.5 ps | 153.5 ps | 1.77 mA | 1.67 mA | 14.5 fF | 9.6 fF | 0.034 mV | 0.048 mV |
| ff, 1.98 V, -40 C | 49.993 % | 50.002 % | 103.6 ps | 81.7 ps | 2.79 mA | 2.47 mA | 15.2 fF | 9.9 fF | 0.017 mV | 0.027 mV |

`signoff run signoff/saldiv_c2c.toml -j 2` at 3a8b549 signs the cell off: DRC and LVS pass, the duty row reads 49.983, 49.987 and 49.993 % at tt, ss 1.62 V 85 C and ff 1.98 V -40 C, and the planted fault (`c2c_driver_finger_open`, one drain strip of each driver's PMOS left off its output line) fails LVS as it should.

The divider with both converters extracted misses four of the project's rows that the schematic converters met (supply_pushing, lo_rise, lo_duty_single_ended_low and lo_duty_single_ended_low_ends). lo_fall and the high side of the duty are still met:

| Row, corner | Limit | Schematic converters | Extracted, 647837f | Extracted, 372949c |
|---|---|---|---|---|
| supply_pushing, tt | 100 ps/V | 98.2 | 132.7 | 129.9 |
| lo_rise, ss 1.62 V -40 C | 80 ps | 57.2 | 102.5 | 97.3 |
| lo_fall, ss 1.62 V -40 C | 80 ps | 31.9 | 73.9 | 66.8 |
| lo_duty_single_ended_low and high, ss 1.62 V -40 C | 47 to 53 % | 48.79 to 48.81 | 43.57 to 44.20 | 44.35 to 44.52 |
| the same at 300 mVpp and 1.2 Vpp | 47 to 53 % | 48.73 to 48.89 | 43.45 to 44.47 | 44.23 to 44.85 |

Pushing comes from `signoff sim signoff/saldiv.toml pushing --corner tt --samples 0 -j 1` and the slow corner from `signoff sim signoff/saldiv.toml divide --corner ss_1v62_m40 --samples 0 -j 1`, at the commits given. The schematic column is the CI run of fe04751. At ss 1.62 V -40 C the divider still divides and settles in 6.03 ns, with a phase error of 0.074 degree, a differential duty of 49.99 to 50.02 % and 7.19 mA. Pushing at the other corners, the divide rows at the other corners and the current at tt were not run with the drawn converter.

### Cause

The extraction puts about 16 fF of wiring on DP and on DN (the MIM's 172 um2 met3 bottom plate, the pair and cross rows' buses and the load risers) and 14 fF on AP and AN, against the schematic's 2 fF estimate on DP and DN and none on AP. Much of it sits in the fingered devices' own strips and straps and under the MIM rather than in the routes between them, as the second attempt below showed for AP. The pair's outputs do not settle within half a period at 2.48 GHz, so their swing falls with their capacitance, and at ss 1.62 V -40 C the self-biased first stage amplifies linearly and passes the loss on to AP. The driver then switches on a slow edge, so the distance between its threshold and the first stage's bias point turns into more time, which we take to be the cause of the low single-ended duty. Removing the parasitic capacitors of one net at a time from the extraction (development decks of the block bench) shows the shares. At tt, DP and DN give 16 ps of the 33 ps of added delay, AP 13 ps and GP 7 ps, and the pushing falls from -110 to -97 ps/V for either of the first two. At ss 1.62 V -40 C with 80 ps input edges of 0.5 V, DP and DN give 26 ps, AP 18 ps and GP 14 ps.

### Attempts

1. DP and DN left the met2 buses that ran over the tail row for met4 lines 3 um apart, and the EN and ENB lines moved from under the lower MIM to met4 below it (372949c). DN fell from 35.0 to 29.3 fF, the block bench delay at tt from 148.9 to 146.0 ps, and the pushing from 132.7 to 129.9 ps/V.
2. The first stage moved beside the driver, with the header to its left and the resistor's GP end under the header, so that AP no longer crossed the header (372949c). AP fell only from 15.1 to 13.9 fF, and the block bench's delay and pushing did not move, because AP's capacitance is mostly the strips and straps of the devices themselves.
3. Sizes, scaled on the extracted netlist in development decks of the block bench (pushing at tt from 1.80 and 1.85 V, then ss 1.62 V -40 C with 80 ps input edges of 0.5 V). No size mends the rows, and none was adopted.

| Change | Pushing at tt | Delay at ss -40 C | LOP rise at ss -40 C | LOP duty at ss -40 C |
|---|---|---|---|---|
| none (372949c) | -110 ps/V | 209.1 ps | 73.7 ps | 48.3 % |
| drivers 0.8 times as wide | -107 ps/V | | | |
| first stage 1.25 times as wide | -108 ps/V | | | |
| loads 0.9 times as long | -110 ps/V | | | |
| MIM 1.2 times the area | -109 ps/V | | | |
| MIM 14 um square | | 208.0 ps | 73.2 ps | 47.4 % |
| MIM 14 um square, first stage 1.25 times | | 210.0 ps | 69.9 ps | 47.9 % |
| first stage and drivers 0.8 times | | 207.1 ps | 81.8 ps | 48.0 % |
| XMND 0.75 times | | 210.4 ps | 69.5 ps | 51.1 % |
| XMN1 and XME 1.33 times | | 209.9 ps | 68.6 ps | 50.5 % |
| both of the last two | -106 ps/V | 210.8 ps | 65.4 ps | 53.1 % |

The schematic converter gives -80 ps/V at tt in the same deck. The single-ended duty of the block bench reads 4 points higher than the divide bench at ss 1.62 V -40 C, so the last lines might bring the divider's duty to about 49 %, but its rise would stay near 85 ps and the pushing at tt far over 100 ps/V. A mend needs more swing into the first stage, which means more tail current against a supply budget that is already missed, or a first stage that switches rather than amplifies at the slow, cold corner. The rows stay missed with the drawn converter.

### Where the added delay sits

A development copy of the block bench at tt on the extracted netlist (372949c layout) times the crossing of each node pair from the input crossing. The pair's outputs (DP, DN) cross 46.0 ps after the input at 1.8 V and 46.2 ps at 1.85 V, the first stage's outputs (AP, AN) 106.2 and 103.0 ps, and LOP and LON 146.1 and 140.5 ps. The CML part does not move with the supply. The first stage gives -65 ps/V of the -110 ps/V and the driver -46 ps/V.

The MIM is large against the first stage's input (295 fF against about 70 fF of gate and 7 fF of wiring on GP), so GP follows DP closely and a capacitor on GP loads the pair almost as much as one on DP. Every size below moves the pushing at tt by at most 4 ps/V, because each one trades a faster edge at one node for more load at another.

### Attempts after extraction, continued

The figures below come from a copy of the divide bench's 600 mVpp run at ss 1.62 V -40 C (from `signoff sim signoff/saldiv.toml divide --corner ss_1v62_m40 --samples 0 -j 1` at 7a35a66), with only the converter's extracted subcircuit changed. In that copy the unchanged converter gives a 97.9 ps rise, a 69.6 ps fall, 45.22 to 45.38 % single-ended duty and 6.98 mA, the same as the bench itself. Pushing figures come from a development copy of the block bench at tt (1.80 and 1.85 V), which reads -110 ps/V unchanged.

4. MIM turned over, with its met3 bottom plate on GP and GN. Not drawn. Moving the 8.9 fF from DP to GP in the extracted netlist left the pushing at -110 ps/V and the divide copy at a 97.9 ps rise, a 69.4 ps fall and 45.19 % duty, for the reason given above. Removing the wiring capacitance of DP and DN altogether gave an 82.1 ps rise and 47.0 % duty, and removing that of AP and AN an 80.8 ps rise and 46.8 %, so neither node alone would mend the rise.
5. Sizes in the divide copy. Only the first stage's NMOS mends the duty within the current, and no size mends the rise or the pushing.

| Change | Rise | Fall | Single-ended duty | Divider current | Pushing at tt |
|---|---|---|---|---|---|
| none | 97.9 ps | 69.6 ps | 45.22 % | 6.98 mA | -110 ps/V |
| RL 0.85 times as long, MT 16 units (960 uA) | 93.8 ps | 62.7 ps | 45.92 % | 7.21 mA | -109 ps/V |
| RL 0.7 times as long, MT 18 units | 92.5 ps | 59.7 ps | 46.03 % | 7.36 mA | -108 ps/V |
| first stage 1.33 times as wide (XMN1, XMP1, XME) | 95.7 ps | 69.1 ps | 46.14 % | 7.04 mA | |
| the same with RL 0.85 and MT 16 units | 90.5 ps | 61.0 ps | 46.65 % | 7.27 mA | |
| XMX 4 um | 100.9 ps | 73.8 ps | 44.94 % | 6.97 mA | -111 ps/V |
| XMX 2 um | 97.5 ps | 68.9 ps | 45.39 % | 6.98 mA | |
| drivers 0.8 times as wide | 99.9 ps | 73.7 ps | 45.60 % | 6.96 mA | |
| XMPD 30 um | 98.2 ps | 86.6 ps | 49.12 % | 7.03 mA | |
| XMN1 14 um | 98.1 ps | 74.8 ps | 46.93 % | 7.01 mA | |
| XMN1 16 um | 97.0 ps | 77.3 ps | 48.16 % | 7.03 mA | -106 ps/V with XMND 7.5 um |

The supply_current_budget row is met at ss 1.62 V -40 C (7.2 mA), so the lower loads on more tail current would trade a met row for 5 to 7 ps of rise. A copy of the divide run at ff 1.98 V -40 C, where the unchanged converter gives 50.97 % duty, read 52.26 % with XMN1 at 14 um and 52.52 % at 16 um. XMN1 at 16 um (four 4 um fingers) was drawn, and is kept (4594223).

6. XME 48 um on top of XMN1 16 um, in the divide copy made from the drawn attempt 5: a 97.1 ps rise, a 78.1 ps fall and 48.47 % duty, and the converters' phase sigma rose to 0.898 degree (below). Not drawn.
7. Other ways to the same duty, in divide copies at ss 1.62 V -40 C with the spread of `saldiv.spread` on the same netlist. None was drawn.

| Change | Rise | Fall | Single-ended duty | Converters' phase sigma |
|---|---|---|---|---|
| XMND 7.5 um, XMN1 12 um | 96.4 ps | 86.6 ps | 49.28 % | 0.908 deg |
| XMN1 16 um, MIM 14 um square | | | | 0.845 deg |
| XMN1 21.3, XMP1 32 and XME 32 um (attempt 5 scaled by 1.33) | 98.8 ps | 79.8 ps | 47.88 % | 0.826 deg |

The smaller driver NMOS misses the fall row, and the scaled first stage leaves the fall 0.2 ps inside it for 0.017 degree.

### Attempt 5 drawn

XMN1 and its mirror are 16/0.15 um in four fingers, in the schematic and in the script's `first_n_w` and `first_n_nf`. The cell keeps its 76.0 by 38.6 um, and LVS matches. The divide rows come from `signoff sim signoff/saldiv.toml divide --corner C --samples 0 -j 1` at 4594223 with the extracted core, buffer and converters and the bias block's schematic, against the same runs at 7a35a66. Rise, fall and the current are at 600 mVpp, and the duty is the range over the three drives. The ss 1.62 V 85 C divide run was not made at 7a35a66, so its figures in brackets come from the divide copy at that corner with the converter of 7a35a66, at 600 mVpp only. The supply_current_budget row was missed at tt, ss 1.62 V 85 C and ff 1.98 V -40 C before this change and still is.

| Corner | Rise | Fall | Single-ended duty | Divider current |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 56.9 ps (57.8) | 38.4 ps (37.7) | 51.72 to 51.87 % (50.56 to 50.69) | 9.02 mA (8.91) |
| ss, 1.62 V, -40 C | 99.2 ps (97.9) | 79.0 ps (69.6) | 47.36 to 47.87 % (45.10 to 45.38) | 7.00 mA (6.98) |
| ss, 1.62 V, 85 C | 77.8 ps (79.4) | 54.2 ps (53.3) | 50.34 to 50.56 % (48.96 to 48.99 at 600 mVpp) | 7.56 mA (7.50) |
| ff, 1.98 V, -40 C | 44.9 ps (44.9) | 31.0 ps (30.4) | 51.84 to 51.99 % (50.88 to 51.02) | 10.62 mA (10.35) |

`signoff sim signoff/saldiv.toml pushing --corner tt --samples 0 -j 1` at 4594223 gives 126.0 ps/V against 129.9 before. The converter's own bench (`signoff sim signoff/saldiv.toml c2c --corner C --samples 0 -j 1` at 4594223):

| Corner | Duty | Delay | Current | Input C | Parked output |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 49.990 % | 146.1 ps | 2.29 mA | 14.8 fF | 0.026 mV |
| ss, 1.62 V, -40 C | 50.005 % | 218.6 ps | 1.66 mA | 14.8 fF | 0.024 mV |
| ss, 1.62 V, 85 C | 49.993 % | 193.8 ps | 1.81 mA | 14.4 fF | 0.035 mV |
| ff, 1.98 V, -40 C | 49.996 % | 104.7 ps | 2.90 mA | 15.0 fF | 0.018 mV |

The wider NMOS draws 0.05 mA more at tt, through the first stage's own bias current. The ss 1.62 V -40 C fall is now 1.0 ps inside its 80 ps row.

The converters' phase sigma at ss 1.62 V -40 C, from `python3 -m saldiv.spread` run on that corner's header and the cells netlist of the divide run, is 0.843 degree at 4594223 against 0.776 at 7a35a66 (buffer 0.141 in both). The first stage's PMOS give 0.384 degree a side (0.342 before), its NMOS 0.336 (0.306), MT 0.284 and the driver NMOS 0.205. Shifting the first stage's bias against the driver's threshold leaves the driver switching further along the first stage's slow edge, so each threshold's share grows. The model bench (`signoff sim signoff/saldiv.toml model --corner ss_1v62_m40 --samples 0 -j 1` at 4594223) prints phase_sigma_c2c_deg 0.843, phase_sigma_core_deg 0.603 and phase_sigma_buffer_deg 0.141, so the model_phase_sigma row reads 1.046 degree against 0.99 before and 0.8 allowed.

### Still missed

With the drawn converter the pushing at tt (126.0 ps/V), the rise at ss 1.62 V -40 C (99.2 ps) and the model's phase sigma at that corner (1.046 degree) stay missed. The single-ended duty rows are met at the four corners, with 0.36 points of margin at ss 1.62 V -40 C, and the fall there and the rise at ss 1.62 V 85 C are 1.0 and 2.2 ps inside 80 ps. Pushing was run at tt only. The tails are unchanged, so the bias bench still repeats the right NB_C2C load. Each of the remaining rows needs a faster edge at GP and AP, which we found only with more tail current (attempt 5) or with less wiring on DP and AP than the fingered devices' own strips allow (attempt 2 and the removal tests of attempt 4).
