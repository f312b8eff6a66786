# Peaking time at the bit-4 transition

The channel bench ran at tt with the tone moved to 2.745 MHz, so that the drawn core's
quadrature falls just under code 16 with the half unit off, where a search crosses the bit-4
transition. The peaking time scaled by the tone's ratio to 2.85 MHz is what a part at the
nominal tone would have with its quadrature at that point of its banks. Written by
scripts/bit4.tcl (make bit4) from build/bit4, the extracted core.

| Figure | Value |
|---|---|
| tone (MHz) | 2.745 |
| code | 15 |
| peaking time (ns) | 256.5 |
| peaking time at 2.85 MHz (ns) | 247.0 |
| error against 250 ns (%) | -1.19 |
