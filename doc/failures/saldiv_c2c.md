# saldiv_c2c design failures

Block figures come from ngspice runs of the converter's schematic netlist in its own bench. Divider figures come from the divide bench, in which the core is the extracted layout and the converters are schematic. Development decks are copies of those benches with the stated change, and no bench repeats them.

The converter is an NMOS pair with resistor loads and a cross-coupled NMOS pair on its outputs, AC coupled through MIM capacitors into two self-biased first stages. Each first stage drives its LO line's driver directly, so a line passes two CMOS stages. The drivers' PMOS take their supply through one PMOS switch (MH), which is off while EN is low.

## Sizes

| Device | Size | Reason |
|---|---|---|
| M1, M2 | 6/0.15 um, 3 fingers | input load on the core, 10 fF a side |
| MT | 24/0.25 um, 12 units of NB_C2C | 720 uA |
| RL1, RL2 | res_high_po 1 x 3.2 um, 1.42 kohm | 1.0 V full swing |
| MX1, MX2 | 3/0.15 um | gain of the pair at ss -40 C, loop gain below one |
| MTX | 10/0.25 um, 5 units | 300 uA |
| CCP, CCN | MIM 7 x 7 um, 102 fF | with RF, 0.74 ns at tt and 0.96 ns at ss 1.62 V 85 C |
| RFP, RFN | res_high_po 0.35 x 6.27 um, 7.2 kohm | self-bias of the first stage |
| MP1, MN1, ME | 24, 12 and 24 um | first stage, NAND with EN |
| MPD, MND | 22.5 and 10 um | driver, rise at ss -40 C and single-ended duty |
| MH | 192 um, 48 fingers | driver supply switch |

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

Block bench, from `signoff sim signoff/saldiv.toml c2c --corner C --samples 0 --at vdd=V,V+0.05` (V-0.05 at 1.98 V) on the converter's schematic. Delay is from the input crossing to the LO crossing, the mean of the rising and falling edges, and pushing is its change over the 50 mV.

| Corner | Delay | Pushing | Current | Input C |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 112.5 ps | -85 ps/V | 2.03 mA | 10.0 fF |
| ss, 1.62 V, -40 C | 166.8 ps | -197 ps/V | 1.66 mA | 10.5 fF |
| ss, 1.62 V, 85 C | 150.2 ps | -134 ps/V | 1.74 mA | 9.8 fF |
| ff, 1.98 V, -40 C | 76.6 ps | -57 ps/V | 2.51 mA | 9.8 fF |

The first converter gave 141.3 ps, -132 ps/V and 1.78 mA at tt in the same bench. In the whole divider at tt and 600 mVpp the LO I edge, taken against the VCO's zero crossing and folded modulo one input period, moves by -102 ps/V between 1.80 and 1.85 V (`signoff sim signoff/saldiv.toml divide --corner tt --samples 0 --at vdd=1.8,1.85`, extracted core). The converter's own -85 ps/V misses the 80 ps/V aimed at, and the divider's -102 ps/V is just over its 100 ps/V budget. The differential duty is 50.0 % and the parked outputs stay below 0.06 mV at every corner.

Divide bench, from `signoff sim signoff/saldiv.toml divide --corner C --samples 0 --at vin=0.3,0.6,1.2` with the extracted core. Each figure is the worst over the three drives and the four LO lines.

| Corner | Rise | Fall | Duty at VDD/2 | Supply at 600 mVpp | Settle |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 46.7 ps | 30.9 ps | 51.14 to 51.27 % | 8.02 mA | 4.5 ns |
| ss, 1.62 V, -40 C | 76.4 ps | 47.8 ps | 48.99 to 49.05 % | 6.70 mA | 5.2 ns |
| ss, 1.62 V, 85 C | 65.3 ps | 41.1 ps | 50.82 to 50.86 % | 7.22 mA | 5.6 ns |
| ff, 1.98 V, -40 C | 41.6 ps | 27.0 ps | 51.25 to 51.43 % | 9.37 mA | 3.2 ns |

Every row of the divide bench is met at the three drives and four corners, and the differential duty stays within 50.00 to 50.02 %.

With EN low at ff 1.98 V 85 C and low resistors and capacitors, the whole divider draws 206 nA (`signoff sim crossed/saldiv_crossed.toml divide --corner ff_1v98_85_rlow --samples 0`), against 3.8 uA with the first converter. The converter's own bench gives 104 nA there (`signoff sim crossed/saldiv_crossed.toml c2c --corner ff_1v98_85_rlow --samples 0`).

## Delay spread between I and Q copies

The 20-sample run at tt (`signoff sim signoff/saldiv.toml c2c --corner tt --samples 20`) gives a sigma of 1.16 ps for the mean of the rising and falling delays. Most of it is the bench's own bias diode, whose mismatch moves the tail current and which the I and Q converters share in the divider. 5 % more bias current shortens the delay by 0.86 ps. Rerun with NB_C2C held at its nominal 0.920 V (development deck, the same 20 samples), the sigma is 0.47 ps, over the 0.28 ps share of the phase budget. The skew between rising and falling delays has a sigma of 0.50 ps and cancels in the mean phase.

## Smaller core swing

The present core swings each output by about 0.5 V at ss 1.62 V -40 C and 300 mVpp (1.0 Vpp differential). The block bench driven by square inputs with 80 ps edges (`--at vsw=V --at edge=80p`) switches and keeps 50.0 % differential duty down to 0.3 Vpp differential at the four corners. At ss 1.62 V -40 C the LO lines reach only 1.0 V at 0.3 Vpp and 1.42 V at 0.4 Vpp, and rise in 89 ps at 0.5 Vpp and 71 ps at 0.6 Vpp (development deck made from the block bench). A core that swings less than about 0.6 Vpp differential at that corner will therefore need more gain in the converter's pair.
