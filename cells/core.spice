.subckt core inp inn tone outp outn sum sumref b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vcm vbank vdd vss

* tone coupling
xctone tone toneac cap_cmim w=26u l=26u  $ 1 pF
xrtone toneac vcm vss rhigh w=0.5u l=370u b=0  $ about 1 Mohm, corner near 160 kHz

* biquads
xbiqp inp toneac outp b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq2
xbiqn inn toneac outn b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq2

* summer and replica
xsum sum outp outn vp vn vtune vdd vss summer
xref sumref toneac toneac vp vn vtune vdd vss summer
.ends
