.subckt core inp inn tone outp outn sum sumref b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vcm vbank vdd vss

* tone coupling
* The tone returns to a quiet level of its own, a replica load at vcm, so that its DC path puts
* no tone on vcm and from there on the bias lines.
xctone tone toneac cap_cmim w=26u l=26u  $ 1 pF
xrtone toneac tone_level vss rhigh w=0.5u l=370u b=0  $ about 1 Mohm, corner near 160 kHz
xtone_level tone_level tone_level tone_level vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xctone_level tone_level vss cap_cmim w=36u l=36u  $ 2 pF

* biquads
xbiqp inp toneac outp b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq2
xbiqn inn toneac outn b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq2

* summer and replica
xsum sum outp outn vp vn vtune vdd vss summer
xref sumref toneac vcm vp vn vtune vdd vss summer  $ half the tone, as the summer carries the mean of two biq2 tones
.ends
