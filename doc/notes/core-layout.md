# Core layout first cut

The core (both biq2, their four banks, the summer and the replica summer) is drawn by layout/core.tcl from the kit's Magic generators, and `make layout` writes build/layout/core.gds. The bank units of all four banks sit in one array of ten columns by 26 rows, in the column order A B C D D C B A between dummy columns, with a row of dummies above and below. A and C are the p side's first and second integrator, B and D the n side's. Each bank has 16 fixed units in the lowest 8 rows of its two columns, then its switched units. A grounded TopMetal1 shield runs between every pair of columns. Each side's four transconductors are stacked beside the array, the n side a mirror image of the p side, and reach it through a channel of vertical Metal4 lines. Every transconductor cell is about 113 um wide and draws its level shift resistor as one straight rhigh device of 110 um along its bottom edge, with the A_V loop capacitor over it. Its devices sit at the inner edge, where its ports leave, so that a cell's ports keep the tracks they had in a narrower cell. The drive node takes the resistor's outer end, so that its track, and not the gate's, runs the length of the cell. Their triode input fingers, which set g_m, are drawn apart from them in one input block on the axis above the array, where the two sides' fingers of every device are interdigitated about a common centroid. The summer is placed above the array with its two inputs on either side of the axis, and the replica summer below it, upside down. Its bias filter resistors and capacitors are placed about its own axis. The tone coupling network is no longer part of the core but a cell of its own, tone_in, so that the core's tone port is the coupled tone.

signoff/core.toml judges the drawn core. Its row holds the biq2 phase from the coupled tone at code 14 with the half unit, on the extracted core. signoff/vilcor.toml simulates the extracted core in every bench of the channel, with the schematics of the other blocks.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| biq2 phase, extracted (deg) | -92.8 | -104.6 | -107.2 | -77.0 | -78.0 |
| biq2 phase, schematic (deg) | -68.6 | -80.5 | -83.0 | -55.4 | -55.9 |
| tone transfer, difference of the sides, extracted (%) | 0.15 | 0.20 | 0.21 | 0.09 | 0.10 |

The extracted figures come from `signoff run signoff/core.toml` on the layout with straight level shift resistors, which passes, the schematic ones from `signoff sim signoff/core.toml core --schematic`. The extracted core has no DRC violation, matches its schematic (168 devices, 26 ports) and covers 151959 um². Its wiring carries 2667 fF in all. With the level shift resistors in four segments the same run gave -92.5 degrees and 0.15 % at tt, 108959 um² and 2632 fF. The same run on the layout with the triode inputs beside their cascodes gave -94.3 degrees and 0.47 % at tt, 94223 um² and 2507 fF.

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

A device with an odd count cannot have half of each side's fingers in each column, and splitting its fingers would take them below the 0.43 um at which every cell rests near vcm. Before, the two sides' triode stacks lay 155 um apart.

Drains go to Metal3 buses at the outer ends of the columns, the column's own side on the nearer bus, and each side's two buses are joined across the block on Metal4 and taken out to the side channel on its own side. Sources go to a vss bus on the axis. The gate lines run on Metal2 over the fingers, the column's own side outermost. Those of a and out run down to the four tracks above the array and on to the lowest of them, so that each crosses the other three. inverse and in come in from the side channels over the gap above their stacks, each side's track between a vss track and the other side's track, and the tone comes in from both side channels on one track across the block. Every stack sits on a substrate tap, and fingers of different gate nets are 1 um apart instead of 0.3 um.

The drain nodes x of the eight transconductors carry 25 to 31 fF of wiring, against 8 to 17 fF with the inputs beside their cascodes (`signoff extract signoff/core.toml core`). In the gm_loop deck that `signoff sim signoff/vilcor.toml gm_loop --corner tt` writes (schematic), 20 fF more on each x moves the A_V loop's phase margin from 61.7 to 61.2 degrees. The tone port carries 69 fF (56 fF before), inp and inn 21 fF (14 fF) and each inverse 36 fF (28 fF).

## Wiring allowance in biq2's banks

The drawn core adds about 106 fF of wiring to each biq2 node a and 99 fF to each out, which the schematic does not carry. cr and biq1 are still simulated from their schematics and take the same code, so biq2's banks give up as many fixed units as that wiring replaces, and the extracted biq2 keeps the g_m/C that the schematic had with 26 fixed units. cells/bank.spice takes the fixed part as its parameter fixed (26 by default, kept by cr and biq1), and cells/biq2.spice sets 16 on both banks.

The count is the net's capacitance in `signoff extract signoff/core.toml core`, summed over every wiring capacitor on it, averaged over the two sides, and divided by the unit's 10.40 fF (the kit's area and side capacitance of a 2.58 um unit at tt). The array's own wiring shrinks by about 0.85 fF with every unit taken out, so the count was taken again on the redrawn array.

| Extraction | a (fF) | out (fF) | units on a | units on out |
|---|---|---|---|---|
| 26 fixed units | 114.7 | 107.7 | 11.0 | 10.4 |
| 15 fixed units on a, 16 on out | 105.4 | 99.2 | 10.1 | 9.5 |
| 16 fixed units, final tracks | 106.3 | 99.4 | 10.2 | 9.6 |
| 16 fixed units, input block | 105.9 | 98.0 | 10.2 | 9.4 |
| 16 fixed units, straight level shift resistors | 106.1 | 98.1 | 10.2 | 9.4 |

Both counts round to 10, with the input block too, so biq2's banks keep 16 fixed units. The input block takes the a and out gate connections out of the transconductor cells and the side channels and gives each net two Metal2 lines over the block instead, which leaves each total within 2 fF of the layout before. With straight level shift resistors outp carries 97.7 fF and outn 98.6 fF, and a 106.0 and 106.2 fF, about 0.15 fF more than before, where the gate risers at the resistors' inner ends cross the out tracks. The schematic, with no wiring, now reads about 20 degrees nearer zero than the extracted core, so the core row's limit of -135 to -45 degrees is meant for the extracted core, where it still leaves the detector its margin. The schematic alone comes within 10 degrees of the limit at ff_cold. A schematic run of the channel (`--schematic`) no longer stands for the product, because biq2's banks there have a quarter less capacitance near the middle code and the search ends on a higher one.

### Off plates

The allowance holds with every bit on. The plate of a switched-off bit floats, and its own wiring (48 to 58 fF for the plates of bits 1 to 4, of which 17 fF lies between the b4 and b3 plates) then sits in series with its units and adds to the node. At code 14 the b4 plate alone adds about 3 units to each node. The extracted biq2 at code 14 therefore lagged the schematic with 26 fixed units by 1.7 degrees at ss_cold to 9.3 degrees at ff_cold (6.4 at tt) before the input block, and the calibration ends 2 to 3 codes lower than on the schematic. cr and biq1, which take the same code, are then set that many units faster than on the schematic.

| Channel, extracted core | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code | 11 | 5 | 3 | 23 | 20 |
| code, schematic with 26 fixed units | 14 | | 6 | 25 | |
| peaking time (ns) | 251.8 | 251.0 | 254.3 | 249.6 | 252.6 |
| nonlinearity (%) | 0.44 | 0.43 | 0.47 | 0.54 | 0.67 |
| gain (mV/fC) | 20.20 | 18.51 | 17.38 | 23.26 | 21.38 |

The extracted figures come from the final CI run (`signoff run signoff/vilcor.toml`) on the core with the input block and straight level shift resistors, where the channel bench took 8 to 15 minutes a corner (11.3 at tt) with the other benches sharing the eight cores. The schematic codes are from `signoff sim signoff/vilcor.toml channel --schematic` before the input block. The bench runs longer than the 10 minutes that the architecture allows it at three corners (9 minutes at tt on the schematic). A fixed part cannot follow a wiring that depends on the code. Less wiring on the plates (a wider channel pitch, plate lines kept clear of other plates) or banks of cr and biq1 drawn alike, with the same plate wiring, would close the gap.

## Failures met and their fixes

### Resistors without implant marks

Magic writes an rhigh cell to GDS without its nSD (7/0) and EXTBlock (111/0), so the kit's deck and the extraction do not see a resistor. layout/resistor_marks.py adds both over the cell's pSD after Magic has written the GDS, for which reason the layout key is the GDS and not a .mag.

### Half unit with no top contact

The kit's cap_cmim cell for the half unit (2.58 by 1.29 um) leaves too short a contact region for a Vmim cut, so the four half units came out of the GDS unconnected and LVS found four extra nets. The script paints a contact region of 1.8 by 1.2 um over each half unit, which gives one cut 0.43 um inside the MIM.

### Shorted code lines

The labels of the unused b4n to bhn ports were first placed on the bh track of the switch channel, and LVS reported bh and bhn shorted. They now sit on metal of their own away from every wire.

### Metal rules of the kit cells and the tracks

The kit's transistor cell leaves less than 0.09 um² of Metal1 on a source or drain contact of a finger narrower than 0.44 um, so each triode finger gets a Metal1 patch on both contacts. Via pads of 0.38 um on tracks of 0.3 um left notches under 0.21 um between neighbouring vias, so tracks are drawn as wide as the pads. The strap from the switch row's substrate tap first ran 0.16 um from the first switch's drain and was moved to the row's ends.

### Wiring capacitance on the integrating nodes

The first extraction put 181 to 188 fF of wiring on each integrating node (a and out of either side) against a bank of about 420 fF, and moved the biq2 phase at tt from -87.9 to -124.5 degrees. Magic's sidewall model gives about 0.2 fF/um between tracks 0.22 um apart, and the first cut had its channel tracks at a 0.6 um pitch. Channel lines are now 2 um apart and transconductor tracks 1.6 um apart, the triode inputs sat at the inner edge of each stack cell (they have since moved to the input block) so that the input tracks were a few um long, and the bank columns are 10 um apart. That left 115 fF on a and 108 fF on out with 26 fixed units, and the phase at -111.2 degrees at tt (-93.4 to -125.2 over the corners). Most of it comes from the array itself, where the TopMetal1 over each unit's top plate fringes to the Metal5 bottom plate around it (about 0.6 fF a unit) and the column stripes face the shields. The allowance above takes the rest out of biq2's banks.

### Asymmetry between the sides

With the columns in the order A C B D D B C A and no shields, the p and n banks had different neighbours, and the summer on one side of the axis gave outn a longer input track than outp. The tone transfer of the two sides then differed by 4.3 %. The shields give every column the same neighbours in the common-centroid order, the top tracks of each side are drawn as long as the mirror image of the other side's, and the summer's inputs straddle the axis, which brought the difference to 0.9 %.

The rest came from the switch channel and the tracks above the array. Each plate track ran only from its own columns to its switch, so the tracks of the outer banks A and C were longer than those of B and D, and an off plate carried up to 3.8 fF more wiring on the p side. The tracks above the array were stacked a, out, a, out, so out of the p side lay next to a of the n side (1.5 fF) with no partner on the other side. Every plate track now runs as far as its partner's, and the tracks above the array are stacked out, a, a, out, so that each has the mirror image of its partner's neighbours. The plates of a side now differ by at most 1.8 fF, and the tone transfers differed by 0.39 % to 0.52 % over the corners. With the triode inputs in the input block they differ by 0.09 % to 0.21 % (the table at the top).

The middle pair of tracks above the array and the input block couple a of the two sides by 4.1 fF, and outp and outn by 5.5 fF. With the inputs beside their cascodes these were 1.9 fF and 4.4 fF. The tone, equal on both sides, does not see them, but the differential signal sees 8.2 fF more on each a and 10.9 fF more on each out than the tone does. That puts biq2's pole frequency for the signal about 2.3 % below the one that the calibration sets, against 1.5 % before, scaled from the same estimate.

### Interdigitated inputs in one column

The inputs were first drawn in one column on the axis, with the two sides' fingers of each device in the order p n n p. That gives a device with an even count an exact common centroid, but not equal wiring, because such a device has the same side at both of its ends, next to a tap or another device. With a tap between devices and 1 um between fingers of different nets, a of the p side carried 104.6 fF and a of the n side 103.2 fF (`signoff extract signoff/core.toml core`), and the tone transfers differed by 0.82 % at tt (`signoff sim signoff/core.toml core --corner tt`, extracted). With the fingers 0.3 um apart, the two sides' a were also coupled by 7.4 fF. The two columns, the right the mirror image of the left with the sides exchanged, give both sides the same wiring again.

The block's lowest vss track first lay 1.5 um above the out track of the n side, whose partner on the p side has the array below it instead. outn then carried 1.1 fF more than outp. The block now starts 2.5 um above that track, where the summer's channel used to be.

### Stale layout after a script error

Magic ends with status 0 after a Tcl error in its script, so `make layout` succeeded and left the previous GDS in place. layout/core.tcl now ends the run with status 1 and the Tcl trace in build/layout/magic.log when drawing fails.

### Operating point of the extracted core

The level shift resistor of every transconductor (xr_shift in cells/gm.spice, rhigh of 0.5 by 110 um, 300 kohm) was first drawn as four segments of 27.5 um in series, and the extracted netlist held the three nets between them with wiring capacitors only. With that core ngspice found no operating point for the channel by Newton, gmin stepping or source stepping, and fell back on a slow transient operating point, which failed on the second analysis of a deck with several. On copies of the extracted netlist in the servo_loop deck at ff_cold, the channel converged by dynamic gmin stepping in about 8 s once the four segments of every transconductor were replaced by one device of 110 um or by two of 55 um, and still failed with three of 36.7 um. Merging only the summer's bias filter resistors (four segments of 25.25 um) did not help.

A layout with two segments of 55 um converged at ff_cold (94.4 degrees of servo margin) and failed at tt, where the transient operating point stopped with a timestep too small (`signoff sim signoff/vilcor.toml servo_loop --corner ff_cold,tt`, extracted). On copies of that netlist with the two segments merged into one device, the operating point alone converged by dynamic gmin stepping at tt, ss_cold, ss_hot and ff_hot in 8 to 13 s. At ss_cold the two segments had converged as well, in 22 s. Every transconductor therefore draws the resistor as one straight device, which leaves no net inside it.

| Extracted core with straight level shift resistors | tt | ff_cold |
|---|---|---|
| servo_loop operating point, every analysis | dynamic gmin stepping | dynamic gmin stepping |
| servo_loop phase margin (deg) | 104.8 | 94.3 |

These come from `signoff sim signoff/vilcor.toml servo_loop --corner ff_cold,tt`, in which neither run started a transient operating point. In `signoff run signoff/core.toml` the core bench now converges by dynamic gmin stepping at all five corners, where ss_cold still needed the transient fallback with two segments of 55 um.

benches/core.sp and benches/tone.sp keep 1 Tohm from every node to ground and, should Newton fail, a transient fallback that ramps the supplies over 20 us in 10 ns steps and runs to 100 us, long enough for the bias filters to settle. With ngspice's default fallback the tone bench had stopped before the bias settled on the segmented core, and read 0.41 mV of differential tone at tt instead of 0.080 mV. In the final CI run neither bench needed the fallback at any corner, and the enc and servo_loop benches, which had given no value at three and two corners on the segmented core, ran at all five.

## Checks of Magic's own rules

Magic's DRC for the kit also reports Via4 within 0.81 um of a MIM (MIM.i) at the single-unit tabs of the array, TopMetal1 leaving a MIM (MIM.e, where the connection crosses the cell hierarchy), TopMetal1 wider than 30 um without slots on the 36.5 um capacitor, the half unit's contact width, and a contact region overlapping a subcell. None of these is in the kit's KLayout deck that signoff runs, which finds no violation.

## Not yet done

The input block makes the core about 15 % larger, and the straight level shift resistors add another 39 % (151959 um2 in all), since the outer part of every transconductor cell holds only its resistor. The space above and below the transconductor stacks is unused. The ports are labelled on inner wires rather than brought to the cell's edge. The off plates' wiring is not yet reduced. Every bench of signoff/vilcor.toml has run on this core in the final CI run.
