# Peaking time at the bit-4 transition

The channel bench ran at tt with the tone moved to 2.75 MHz, so that the drawn core's
quadrature falls just under code 16 with the half unit off, where a search crosses the bit-4
transition. The peaking time scaled by the tone's ratio to 2.72 MHz is what a part at the
nominal tone would have with its quadrature at that point of its banks. Written by
scripts/bit4.tcl (make bit4) from build/bit4, the extracted core.

| Figure | Value |
|---|---|
| tone (MHz) | 2.75 |
| code | 15 |
| peaking time (ns) | 255.2 |
| peaking time at 2.72 MHz (ns) | 258.0 |
| error against 250 ns (%) | 3.19 |
