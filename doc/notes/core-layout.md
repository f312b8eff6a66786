# Core layout first cut

The core (both biq2, their four banks, the summer and the replica summer) is drawn by layout/core.tcl from the kit's Magic generators, and `make layout` writes build/layout/core.gds. The bank units of all four banks sit in one array of ten columns by 31 rows, in the column order A B C D D C B A between dummy columns, with a row of dummies above and below. A and C are the p side's first and second integrator, B and D the n side's. A grounded TopMetal1 shield runs between every pair of columns. Each side's four transconductors are stacked beside the array, the n side a mirror image of the p side, and reach it through a channel of vertical Metal4 lines. The summer is placed above the array with its two inputs on either side of the axis, and the replica summer below it, upside down. The tone coupling network is no longer part of the core but a cell of its own, tone_in, so that the core's tone port is the coupled tone.

signoff/core.toml judges the drawn core. Its row holds the biq2 phase from the coupled tone at code 14 with the half unit.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| biq2 phase, schematic (deg) | -87.9 | -104.5 | -104.9 | -69.7 | -71.3 |
| biq2 phase, extracted (deg) | -111.2 | -125.2 | -125.2 | -93.4 | -95.2 |

The extracted core has no DRC violation, matches its schematic (168 devices, 26 ports) and covers 1.0e5 um². Its wiring carries 2623 fF in all.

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

The first extraction put 181 to 188 fF of wiring on each integrating node (a and out of either side) against a bank of about 420 fF, and moved the biq2 phase at tt from -87.9 to -124.5 degrees. Magic's sidewall model gives about 0.2 fF/um between tracks 0.22 um apart, and the first cut had its channel tracks at a 0.6 um pitch. Channel lines are now 2 um apart and transconductor tracks 1.6 um apart, the triode inputs sit at the inner edge of each stack cell so that the input tracks are a few um long, and the bank columns are 10 um apart. About 115 fF remains on a and 108 fF on out. Most of it comes from the array itself, where the TopMetal1 over each unit's top plate fringes to the Metal5 bottom plate around it (about 0.6 fF a unit) and the column stripes face the shields. The schematic carries no such load, and its C0 is sized without it.

### Asymmetry between the sides

With the columns in the order A C B D D B C A and no shields, the p and n banks had different neighbours, and the summer on one side of the axis gave outn a longer input track than outp. The tone transfer of the two sides then differed by 4.3 %. The shields give every column the same neighbours in the common-centroid order, the top tracks of each side are drawn as long as the mirror image of the other side's, and the summer's inputs straddle the axis. The difference is now 0.9 % at tt and 0.8 % to 0.94 % over the corners, from the remaining differences of the channels above the array.

### Operating point of the extracted core

ngspice found no operating point for the extracted core at some corners, while the schematic converged. The extracted netlist holds each rhigh segment's body as a net with capacitors only (64 such nets), and the bias loops are slow. benches/core.sp sets gmin to 10 pS, starts from a nodeset near the schematic's levels, runs ngspice's transient fallback for 100 us in 1 us steps and computes one operating point only, for the .ac analysis. A second operating point started from the first one's solution did not converge.

## Checks of Magic's own rules

Magic's DRC for the kit also reports Via4 within 0.81 um of a MIM (MIM.i) at the single-unit tabs of the array, TopMetal1 leaving a MIM (MIM.e, where the connection crosses the cell hierarchy), TopMetal1 wider than 30 um without slots on the 36.5 um capacitor, the half unit's contact width, and a contact region overlapping a subcell. None of these is in the kit's KLayout deck that signoff runs, which finds no violation.

## Not yet done

The matched transconductors of the two sides are placed as mirror images, not interdigitated about a common centroid. The core has no layout key in signoff/vilcor.toml yet, so the channel benches still simulate its schematic. The ports are labelled on inner wires rather than brought to the cell's edge.
