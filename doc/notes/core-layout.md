# Core layout

The core (both biq2, their four banks, the summer and the replica summer) is drawn by layout/core.tcl from the kit's Magic generators, and `make layout` writes build/layout/core.gds. The bank units of all four banks sit in one array of ten columns by 26 rows, in the column order A B C D D C B A between dummy columns, with a row of dummies above and below. A and C are the p side's first and second integrator, B and D the n side's. Each bank keeps its 16 fixed units in the lowest 8 rows of its two columns, its bit-4 plate in its column of the left half and its smaller plates in its column of the right half, and every plate switch sits in the gap beside its own units. A grounded TopMetal1 shield runs between every pair of columns. Each side's four transconductors are stacked beside the array, the n side a mirror image of the p side, and reach it through a channel of vertical Metal4 lines. Every transconductor cell is about 113 um wide and draws its level shift resistor as one straight rhigh device of 110 um along its bottom edge, with the two A_V loop capacitors over it. Its devices sit at the inner edge, where its ports leave. The triode input fingers of both biq2 are drawn apart from their cells in one input block on the axis above the array. The summer is placed above the input block with its two inputs on either side of the axis, and the replica summer below the array, upside down. The tone coupling network is a cell of its own, tone_in, so that the core's tone port is the coupled tone.

signoff/core.toml judges the drawn core with the bench benches/core.sp. Its rows hold the biq2 phase from the coupled tone at code 14 with the half unit, the difference of the two sides' tone transfer, the phase step of every bit over codes 0 to 31 and the step of the half unit at code 14, all on the extracted core. signoff/vilcor.toml simulates the extracted core in every bench of the channel, with the schematics of the other blocks.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| biq2 phase at code 14, extracted (deg) | -86.2 | -97.6 | -101.4 | -69.9 | -72.1 |
| biq2 phase at code 14, schematic (deg) | -66.4 | -77.8 | -81.0 | -53.0 | -54.4 |
| tone transfer, difference of the sides, extracted (%) | 0.34 | 0.33 | 0.34 | 0.30 | 0.32 |
| worst carry step against the local step, extracted (%) | 5.90 | 5.13 | 4.66 | 6.81 | 6.71 |
| half unit in bit-0 steps, extracted | 0.512 | 0.511 | 0.511 | 0.512 | 0.512 |
| half unit in bit-0 steps, schematic | 0.494 | 0.496 | 0.496 | 0.493 | 0.493 |
| mean step over codes 0 to 31, extracted (deg) | -1.69 | -1.70 | -1.69 | -1.55 | -1.57 |

The extracted figures come from `signoff run signoff/core.toml`, the carry steps from `signoff sim signoff/core.toml core` on the same layout, the schematic ones from `signoff sim signoff/core.toml core --schematic`. The extracted core has no DRC violation, matches its schematic (180 devices, 26 ports) and covers 160810 um² (385 by 418 um), 6 % more than before the redraw. Its wiring carries 3787 fF in all, of which the code lines b0 to bh carry 170 to 350 fF each and vbank 257 fF, because their lines run up every gap of the array. The core bench found its operating point by dynamic gmin stepping at every code and corner, with no transient fallback.

## Transconductor cells

The A_V loop of cells/gm.spice is built of av units, with av = max(1, floor((w1/l1 + w2/l2)/0.15 + 0.75)). layout/core.tcl takes the cascode, output source and loop sizes from the triode finger widths of the input block's table, in the formulas of the schematic, so that each cell follows its inputs.

| Cell | av | A_V amplifier (6 um fingers) | Sink and shift source fingers | rhigh width (um) | Loop capacitors (um) |
|---|---|---|---|---|---|
| in | 4 | 24 | 4 | 2.0 | 12 by 48, twice |
| loss | 2 | 12 | 2 | 1.0 | 12 by 24, twice |
| int | 2 | 12 | 2 | 1.0 | 12 by 24, twice |
| inv | 1 | 6 | 1 | 0.5 | 12 by 12, twice |
| summer cells | 1 | 6 | 1 | 0.5 | 12 by 12, twice |

The drive capacitor (drive to vss) lies on the cell's outer side and the shift capacitor (gate to drive) beside it, both turned so that their length runs along the resistor. The drive capacitor's top plate and the shift capacitor's bottom plate share one Metal5 landing between them, from which a Metal4 line rises to the drive track. The shift capacitor's top plate lands beyond its right edge and rises to the gate track. The capacitors are 3.7 um apart, which keeps the drive capacitor's TopMetal1 lead more than 1.64 um from the shift capacitor's TopMetal1 (TM1.b). The band under the rails grew by 8.2 um, to cells 35 to 39 um tall, and the widest row (in, with 24 fingers of A_V) still fits within the resistor's 113 um.

## Bank array

Every plate of a bank lies in one column, so that no plate needs a line across the array to its other half. With bit 4 split over both columns of bank A, the two halves would have been joined by a line of 70 um, whose 4 fF to ground does not grow with the bit and would have cost bit 4 about 40 % of a step. A bank's code therefore moves the centroid of its switched part by up to 70 um, but every bank's moves alike, so that the sides and the two integrators of a side stay matched. A bank's column in the left half holds bit 4 in rows 8 to 23, and its column in the right half holds bit 3 in rows 8 to 15, bit 2 in 16 to 19, bit 1 in 20 and 21, bit 0 in row 22 and the half unit in row 23. Each n side bank is the p side bank moved one column towards the axis, as in the column order, and the gaps are all drawn alike, so that the two sides see the same surroundings.

Wherever a plate ends, the row pitch grows from 4.4 to 6.0 um, so that the end of one plate faces the next plate, or the fixed part and the top dummies, from 2.2 um instead of 0.62 um. This cut the end coupling between two plates from 0.31 to 0.09 fF.

Each plate's switch sits in the gap to the left of its column, level with the plate's lowest unit. Its drain rises through a via stack to a Metal5 tab on the plate's edge, with the Via4 1.1 um outside the MIM. Every gap carries eight Metal4 lines at a 0.5 um pitch, vbank straight over the switches' sources, then vss, b4, b3, b2, b1, b0 and bh. Each line rises from its track in the channel below the array to the height of the switch that uses it, and does so in every gap, whether a switch there uses it or not, so that every plate has the same surroundings. A substrate tap under each switch ties it to the vss line (LU.b asks for one within 20 um). The code lines leave the array on Metal3 tracks across its full width, labelled at its left edge.

A Metal4 strip to vss, 0.2 um wide, runs under the plates of bits 4, 3 and 2 and under half a unit of bit 1, from a via on the fixed part. It takes about 0.33 fF from each unit it lies under. Without it, bit 0 was worth 3.8 % less per unit than bit 4 at tt (fitted from the 32 phases), since its switch and the ends of its plate weigh on one unit alone, while the longer plates share theirs among more units. The schematic's own switches give 2.7 %. With the strip, the weights per unit of bits 1 to 4 lie within 1 % of bit 0's at every corner.

### Plate wiring

The tables give the extracted wiring of each plate of one bank of each side, in fF (`signoff extract signoff/core.toml core`). vss, vbank and the code lines are grounds for the tone, and the capacitance to the integrating node sits in parallel with the plate's units. Other plates are the same bit of the neighbouring bank, which always switches with it, and the ends of the bank's own neighbouring plates (0.09 fF each). The vss column includes the strip, which gives 5.3 fF on bit 4, 2.4 fF on bit 3, 1.2 fF on bit 2 and 0.5 fF on bit 1.

| Bank A (p side, a) | Units | vss | vbank | Code lines | Other plates | To a | Total |
|---|---|---|---|---|---|---|---|
| bit 4 | 16 | 11.80 | 0.99 | 1.17 | 0.65 | 6.70 | 21.31 |
| bit 3 | 8 | 5.51 | 0.50 | 0.59 | 0.39 | 2.86 | 9.84 |
| bit 2 | 4 | 2.79 | 0.28 | 0.29 | 0.33 | 1.44 | 5.13 |
| bit 1 | 2 | 1.35 | 0.20 | 0.16 | 0.25 | 0.73 | 2.70 |
| bit 0 | 1 | 0.49 | 0.17 | 0.11 | 0.21 | 0.39 | 1.37 |
| half | 0.5 | 0.40 | 0.14 | 0.08 | 0.11 | 0.41 | 1.15 |

| Bank B (n side, a) | Units | vss | vbank | Code lines | Other plates | To a | Total |
|---|---|---|---|---|---|---|---|
| bit 4 | 16 | 11.15 | 0.99 | 1.17 | 1.30 | 6.70 | 21.31 |
| bit 3 | 8 | 5.22 | 0.50 | 0.60 | 0.68 | 2.86 | 9.86 |
| bit 2 | 4 | 2.65 | 0.28 | 0.30 | 0.47 | 1.44 | 5.14 |
| bit 1 | 2 | 1.28 | 0.21 | 0.17 | 0.32 | 0.73 | 2.71 |
| bit 0 | 1 | 0.46 | 0.17 | 0.12 | 0.25 | 0.39 | 1.38 |
| half | 0.5 | 0.38 | 0.14 | 0.09 | 0.13 | 0.41 | 1.16 |

An off plate therefore carries 0.87 to 0.98 fF of wiring to ground for each of its units (the half unit 0.73 fF), against 48 to 58 fF for the whole plates of bits 1 to 4 before, and 0.36 to 0.42 fF a unit to its integrating node (the half unit 0.41 fF). Banks C and D carry the same, but for bank D at the axis, whose bit-4 plate faces its own smaller plates across the gap (0.30 fF to bit 3, 0.15 to bit 2, 0.07 to bit 1, 0.03 to bit 0 and 0.02 to the half unit). No other plate faces a plate of another bit.

## Input block

The input block holds the 38 triode fingers of both biq2, all 8 um long, in two columns whose centres lie 5.6 um either side of the axis, with a stack for each transconductor. From the bottom the stacks are those of int, loss, inv and in, so that the gate lines of a and out are the shortest. Every row holds one finger of each side, of the same device and width. The p side's finger sits in the left column in rows 0 and 3 of every four rows of a stack and in the right column in rows 1 and 2, and the n side's in the other column. A device with an even number of fingers a side therefore has half of each side's fingers in each column, and both sides share its centroid in both directions. The right column is the mirror image of the left with the sides exchanged, so that both sides carry the same wiring, as in the rest of the core.

| Transconductor | Device, gate net | Fingers a side (um) | Centroids of the two sides |
|---|---|---|---|
| int | in2, out | 0.48, 0.48 | common |
| int | in1, a | 0.43, 0.43, 0.42 | 3.7 um apart across the axis |
| loss | in2, inverse | 0.43, 0.43 | common |
| loss | in1, a | 0.48, 0.48 | common |
| inv | in2, inverse | 0.6 | 11.2 um apart across the axis |
| inv | in1, out | 0.6 | 11.2 um apart, the other way |
| in | in2, tone | 0.44, 0.44 | common |
| in | in1, in | 0.55, 0.55, 0.55, 0.54, 0.54, 0.54 | common |

A device with an odd count cannot have half of each side's fingers in each column, and splitting its fingers would take them below the 0.43 um at which every cell rests near vcm.

Drains go to Metal3 buses at the outer ends of the columns, the column's own side on the nearer bus, and each side's two buses are joined across the block on Metal4 and taken out to the side channel on its own side. Sources go to a vss bus on the axis. The gate lines run on Metal2 over the fingers, the column's own side outermost. Those of a and out run down to the four tracks above the array and on to the lowest of them, so that each crosses the other three. inverse and in come in from the side channels over the gap above their stacks, each side's track between a vss track and the other side's track, and the tone comes in from both side channels on one track across the block. Every stack sits on a substrate tap, and fingers of different gate nets are 1 um apart instead of 0.3 um.

The drain nodes x of the eight transconductors carry 32 to 40 fF of wiring, and those of in 62 fF, where the gate line of the four A_V units runs along 33 um of the track (25 to 31 fF with the loop of one unit). The tone port carries 71 fF, inp and inn 21 fF and each inverse 37 fF.

## Wiring allowance in biq2's banks

The drawn core adds wiring to each biq2 node a and out, which the schematic does not carry. cr and biq1 are still simulated from their schematics and take the same code, so biq2's banks give up as many fixed units as that wiring replaces, and the extracted biq2 keeps the g_m/C that the schematic had with 26 fixed units. cells/bank.spice takes the fixed part as its parameter fixed (26 by default), and cells/biq2.spice sets 16 on both banks.

The count is the net's capacitance in `signoff extract signoff/core.toml core`, summed over every wiring capacitor on it, averaged over the two sides, and divided by the unit's 10.40 fF (the kit's area and side capacitance of a 2.58 um unit at tt).

| Extraction | a (fF) | out (fF) | units on a | units on out |
|---|---|---|---|---|
| 26 fixed units | 114.7 | 107.7 | 11.0 | 10.4 |
| 16 fixed units, final tracks | 106.3 | 99.4 | 10.2 | 9.6 |
| 16 fixed units, input block, straight level shift resistors | 106.1 | 98.1 | 10.2 | 9.4 |
| A_V loop in av units, old array | 107.7 | 99.5 | 10.4 | 9.6 |
| A_V loop in av units, redrawn array | 113.6 | 105.3 | 10.9 | 10.1 |

The redraw adds 7.5 fF to a and 7.2 fF to out, more than half a unit, so a now counts 11 units and out 10. Of this, 1.6 fF on a comes from the transconductors of the av loop, 3.5 fF from the redrawn array, where the TopMetal1 stripes of the columns now see the lines in the gaps (4.5 fF more to vss and the lines, 1.0 fF less to the bit-0 and half plates), and 2.3 fF from the longer stripes over the wider row pitch at the ends of the plates. The banks keep 16 fixed units. One fixed unit fewer in the banks on a would match its wiring again, and the extracted biq2 at code 14 now lags the earlier layout's by about 6 degrees less at tt, since the off plates load a and out far less (below).

### Off plates

The plate of a switched-off bit floats, and its own wiring to ground then sits in series with its units and adds to the node. Before the redraw that wiring was 48 to 58 fF for the plates of bits 1 to 4, of which 17 fF lay between the bit-4 and bit-3 plates, and at code 14 the bit-4 plate alone added about 3 units to each node. Now an off plate adds about its own wiring to ground, about 0.9 fF for each of its units, in the same proportion for every bit. At code 14 the off plates of bits 4 and 0 add about 14 fF to each node, of which about 5 fF is the vss strip under bit 4.

## Bit weights

The core bench measures biq2's phase at 2.72 MHz from its coupled tone at code 14 with the half unit, and then at every code from 0 to 31 with the half unit off, one operating point each, with the code lines altered through their 50 ohm sources in a .control loop. bit_step_error_pct is the worst over bits 1 to 4 of the carry step, phase(2^k) - phase(2^k - 1), where the bit turns on and the lower bits turn off, against the local step, the mean of the bit-0 steps phase(2^k - 1) - phase(2^k - 2) and phase(2^k + 1) - phase(2^k), in percent. half_step_ratio is the half unit's step at code 14 over the step from code 14 to 15. The bench takes about 2.5 minutes a corner.

The carry is judged against the local step because biq2's phase steps shrink along the code, from 2.16 degrees at code 0 to 1.09 at code 31 at tt (2.58 to 0.94 at ss_hot): a unit is a larger part of the node at low codes, and the phase passes quadrature near the middle code. A first form of the row, against the mean step over all 31 codes, read that curve and not the plates. It gave 28.8 % at tt, 45.5 % at ss_cold, 52.4 % at ss_hot, 12.4 % at ff_cold and 14.5 % at ff_hot on the final layout, while a fit of the 32 phases to a cubic in the switched units, with one weight for each bit, put the weights per unit of bits 1 to 4 within 1 % of bit 0's at every corner. A bank with exactly binary weights on the same curve gives 32, 50, 57, 10 and 12 % in that form. Against the local step, the off plates of the former array (a carry step twice the mean at bits 3 and 4) read about 100 %.

| `signoff sim signoff/core.toml core`, extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst carry step against the local step (%) | 5.90 | 5.13 | 4.66 | 6.81 | 6.71 |
| half unit in bit-0 steps | 0.512 | 0.511 | 0.511 | 0.512 | 0.512 |

| Attempt | Layout | mean-step form at tt (%) | Fitted weights per unit, bits 1 to 4 against bit 0 |
|---|---|---|---|
| 1 | plates in one column, switches beside them | 34.8 | +1.1, +2.6, +2.7, +3.2 % |
| 2 | row pitch 6.0 um at the plates' ends, taps off the drains | 33.1 | +1.8, +3.1, +3.5, +3.9 % |
| 3 | vss strip under the plates of bits 1 to 4 | 28.8 | -0.3, +0.4, +0.7, +0.9 % |

Attempts 1 to 3 come from `signoff sim signoff/core.toml core --corner tt`, and attempt 3 is the final layout. The half unit stays between 0.51 and 0.54 steps in every attempt and at every corner.

## Peaking time on the redrawn core

The channel on the redrawn core peaks at 259.4 ns at tt on code 16, 3.7 % long, and at 252.9 to
261.1 ns over the corners (final CI run, extracted core), against 249.6 to 254.3 ns before. Two
schematic runs of the channel at tt with biq2's banks at 26 fixed units, that is without any
drawn wiring, split the shift: without plate wiring in any bank the channel peaked at 251.6 ns,
and with the plate wiring in cr and biq1 (cells/crbank.spice, cells/ibank.spice) at 255.4 ns, both
on code 16 (`signoff sim ... channel --corner tt --schematic` on a copy with that change). The
drawn core then adds about 4 ns. Its known departures are the side coupling, which puts biq2's
differential pole 2.3 % below the one the tone calibrates, and the a node's 0.9 unit of wiring
beyond its allowance; which of them gives the 4 ns was not run. Neither is mended yet, and the
row keeps 1.4 ns at ss_hot.

## Failures met and their fixes

### Resistors without implant marks

Magic writes an rhigh cell to GDS without its nSD (7/0) and EXTBlock (111/0), so the kit's deck and the extraction do not see a resistor. layout/resistor_marks.py adds both over the cell's pSD after Magic has written the GDS, for which reason the layout key is the GDS and not a .mag.

### Half unit with no top contact

The kit's cap_cmim cell for the half unit (2.58 by 1.29 um) leaves too short a contact region for a Vmim cut, so the four half units came out of the GDS unconnected and LVS found four extra nets. The script paints a contact region of 1.8 by 1.2 um over each half unit, which gives one cut 0.43 um inside the MIM.

### Shorted code lines

The labels of the unused b4n to bhn ports were first placed on the bh track, and LVS reported bh and bhn shorted. They now sit on metal of their own away from every wire.

### Metal rules of the kit cells and the tracks

The kit's transistor cell leaves less than 0.09 um² of Metal1 on a source or drain contact of a finger narrower than 0.44 um, so each triode finger gets a Metal1 patch on both contacts. Via pads of 0.38 um on tracks of 0.3 um left notches under 0.21 um between neighbouring vias, so tracks are drawn as wide as the pads. The lines in the array's gaps are 0.2 um wide at a 0.5 um pitch, which leaves 0.21 um between a pad and the next line.

### Loop capacitors and plate switches

The two loop capacitors of a cell were first drawn 2.85 um apart, which left the drive capacitor's TopMetal1 lead 0.84 um from the shift capacitor's TopMetal1 (TM1.b asks for 1.64 um). They are now 3.7 um apart. The plate switches in the gaps first had no substrate tap nearer than the one under the channel, up to 100 um away, and the deck reported LU.b. Each switch now has its own tap.

### Wiring capacitance on the integrating nodes

The first extraction put 181 to 188 fF of wiring on each integrating node against a bank of about 420 fF, and moved the biq2 phase at tt from -87.9 to -124.5 degrees. Magic's sidewall model gives about 0.2 fF/um between tracks 0.22 um apart, and the first cut had its channel tracks at a 0.6 um pitch. Channel lines are now 2 um apart and transconductor tracks 1.6 um apart, and the bank columns are 10 um apart. Most of what is left comes from the array itself, where the TopMetal1 over each unit's top plate fringes to the Metal5 bottom plate around it and the column stripes face the shields. The allowance above takes the rest out of biq2's banks.

### Asymmetry between the sides

With the columns in the order A C B D D B C A and no shields, the p and n banks had different neighbours, and the summer on one side of the axis gave outn a longer input track than outp. The tone transfer of the two sides then differed by 4.3 %. The shields give every column the same neighbours in the common-centroid order, the top tracks of each side are drawn as long as the mirror image of the other side's, and the summer's inputs straddle the axis. The tracks above the array are stacked out, a, a, out, so that each has the mirror image of its partner's neighbours.

The taller summer cells of the av loop lengthened the summer's channel lines, where the line of in2 (outn) ran beside the line of the summer's output, 1.34 fF against 0.12 fF on outp, and the sides then differed by 0.48 % at tt. A vss line now lies between them, which brought the difference to 0.34 %.

The middle pair of tracks above the array and the input block couple a of the two sides by 4.1 fF, and outp and outn by 5.6 fF. The tone, equal on both sides, does not see them, but the differential signal sees about 8 fF more on each a and 11 fF more on each out than the tone does. That puts biq2's pole frequency for the signal about 2.3 % below the one that the calibration sets. The bit-4 plates of neighbouring banks couple by 0.65 fF, which joins their integrating nodes while bit 4 is off, through its units in series.

### Interdigitated inputs in one column

The inputs were first drawn in one column on the axis, with the two sides' fingers of each device in the order p n n p. That gives a device with an even count an exact common centroid, but not equal wiring, because such a device has the same side at both of its ends, next to a tap or another device. The tone transfers then differed by 0.82 % at tt. The two columns, the right the mirror image of the left with the sides exchanged, give both sides the same wiring again.

### Stale layout after a script error

Magic ends with status 0 after a Tcl error in its script, so `make layout` succeeded and left the previous GDS in place. layout/core.tcl now ends the run with status 1 and the Tcl trace in build/layout/magic.log when drawing fails.

### Operating point of the extracted core

The level shift resistor of every transconductor was first drawn as four segments of 27.5 um in series, and the extracted netlist held the three nets between them with wiring capacitors only. With that core ngspice found no operating point for the channel by Newton, gmin stepping or source stepping, and fell back on a slow transient operating point, which failed on the second analysis of a deck with several. Two segments of 55 um still failed at tt, so every transconductor draws the resistor as one straight device, which leaves no net inside it. The core bench now converges by dynamic gmin stepping at all 33 points of all five corners.

benches/core.sp and benches/tone.sp keep 1 Tohm from every node to ground and, should Newton fail, a transient fallback that ramps the supplies over 20 us in 10 ns steps and runs to 100 us, long enough for the bias filters to settle.

## Checks of Magic's own rules

On the earlier layout, Magic's DRC for the kit also reported Via4 within 0.81 um of a MIM (MIM.i) at the plate tabs, TopMetal1 leaving a MIM (MIM.e, where the connection crosses the cell hierarchy), TopMetal1 wider than 30 um without slots on the 36.5 um capacitor, the half unit's contact width, and a contact region overlapping a subcell. None of these is in the kit's KLayout deck that signoff runs, which finds no violation on the redrawn core either. The new plate tabs keep their Via4 1.1 um from the MIM.

## Not yet done

The a node now carries 11 units of wiring against the 10 that biq2's 16 fixed units stand for. The channel has not been run on the redrawn core, so its calibration codes, which the off plates had pulled 2 to 3 codes below the schematic's, are not yet known. The space above and below the transconductor stacks is unused, and the ports are labelled on inner wires rather than brought to the cell's edge.
