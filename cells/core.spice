.subckt core inp inn tone outp outn sum sumref b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vcm vbank vdd vss

* biquads; tone is the coupled tone from tone_in
xbiqp inp tone outp b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq2
xbiqn inn tone outn b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq2

* summer and replica
xsum sum outp outn vp vn vtune vdd vss summer
xref sumref tone vcm vp vn vtune vdd vss summer  $ half the tone, as the summer carries the mean of two biq2 tones
.ends
