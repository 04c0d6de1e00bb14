# saldiv_core layout failures

These were met while writing `layout/saldiv_core.tcl`. Each was found by Magic's DRC, by `signoff run signoff/saldiv_core.toml --only drc,lvs`, or by reading the capacitances of `signoff extract` on the drawn core.

## Generators draw at the origin

The kit's device generators ignore the box and draw every device at the origin. The script therefore draws each finger at the origin and moves it into place, and it builds the core 40 um above the origin so that nothing it has already placed is in the way. The whole cell is moved down at the end.

## Stray boundary from the guard ring

The resistor generator's guard ring sets a FIXED_BBOX property on the cell, which came out in the GDS as a boundary shape on 235/4. The script clears the property before it writes.

## Poly spacing at a 0.44 um finger pitch

With single fingers at L = 0.15 um, a gate contact head sat 0.2 um from the next finger's gate, under the poly spacing. The generator widens the pitch only for its own multi-finger devices. We moved the contact strips out (`gate_to_diffcont` 0.165 um), which gives a 0.48 um pitch for the short gates.

## CKT shorted to CKL

The heads of the last tracking-tail finger and the first latch-tail finger, which share one diffusion, were merged into one poly bar. Heads are now merged only between fingers of the same gate. LVS found it.

## Floating gates and strips

Round-off in the strip positions left the last strip of an island outside its met2 bus, and the latch-pair jumpers fell past the end of the bus. Both opened nets that LVS reported. The bus now reaches every strip it finds within its span, with a small allowance.

## IP to IN coupling

With the I and Q tracks side by side over the whole width, IP to IN coupling was 6.1 fF in the extraction. A VSS shield now runs between every pair of tracks and the tracks end at the last riser, which brought it to 2.4 fF. Each of IP, IN, QP and QN carries 23.4 to 23.9 fF in all.

## Guard ring on the side taps

With the new sizes the pair row became narrower than the load resistors' guard ring, so the loads set the column width for the first time. The script took the guard ring's half-width as twice the resistor pitch plus 0.3 um, while the generator draws it 0.29 um wider. The side tap strips then overlapped the guard ring's own tap, and their contact arrays came 0.05 to 0.11 um apart (420 licon.2 errors in KLayout, `signoff run signoff/saldiv_core.toml --only drc,lvs`). `load_hw` is now the guard ring's outer edge, and the column keeps `tap_gap` between the guard ring and the side taps. DRC is clean and LVS matches.
