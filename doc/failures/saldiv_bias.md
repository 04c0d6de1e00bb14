# saldiv_bias design failures

Every figure in these notes comes from ngspice runs of the schematic netlist (block benches and development decks), not from a layout.

The bias block is an NMOS mirror tree on IREF. A self-cascoded diode takes the 10 uA, an EN-gated copy of six stacks feeds a PMOS diode (PGATE), and PMOS mirrors feed one nfet diode leg for each line (two 2 um by 0.25 um fingers at 120 uA for VB_TRK and VB_LAT, one finger at 60 uA for NB_BUF and NB_C2C). VCM is the IREF pin itself, lifted to about 1.1 V by a 26 kohm res_high_po in the reference leg, so it stays up while EN is low.

## Timed speed-up replaced by plain legs

The first cut kept every line at one finger and added a kick loop on VB_TRK, VB_LAT and VCM: a current comparator sourced extra current until each line came within about 4 mV of its final value, and a 17 to 21 ns window then switched the whole loop off. It settled its own bench in 3.6 to 4.0 ns, but that bench loaded the tail lines with 5 kohm and 250 fF, about twice the real networks.

In the whole divider at ss 1.62 V -40 C the window's end disturbed the lines 18 ns after EN, and one output cycle came out 2.2% short, so the settle figure read 18.9 ns against 20 ns. The loop's trip point also rested on a 4% width ratio in 0.5 um devices that no mismatch run had checked.

The fix was to drop the loop and give the tail lines two diode fingers at 120 uA. With the buffer's real gate networks (3.9 kohm, 78 fF and 51 fF MIMs, the 14 um and 18 um tails) every line settles to 1% in 2.3 to 2.9 ns at tt, ss 1.62 V -40 C and ff 1.98 V -40 C (benches/bias.sp), and the divider's settle figure at ss 1.62 V -40 C fell to 4.5 ns.

## VCM could not follow EN

VCM feeds two 1.4 pF input coupling capacitors through 371 ohm, about 3.2 pF in all. A 60 uA leg switched by EN needs tens of ns to slew it from VSS, and the kick loop still took 8 to 11 ns. VCM is now taken from the IREF leg, which runs while EN is low, so it never steps. The price is that the IREF pin sits at VCM, about 1.07 to 1.17 V, so the chip's bias generator needs that much compliance.

## Model bins

Some geometries stop ngspice with "Vsat is not positive" (for example nfet_01v8 W=6 nf=3 at L=1 or L=0.5, and W=4 nf=2 at L=1). Every multi-unit device in the mirror tree is therefore built from W=2 units with mult.

## PMOS mirror at L=0.15

At L=0.15 the line current fell to 45 uA at ss 1.62 V because of the low output resistance. L=0.2 raises it to 54 uA there and 58 uA at tt. L=0.25 does not fit, because its threshold is about 0.25 V higher.

