.subckt cr in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss
* three times the unit stage in impedance, for a third of its noise power
xcap in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss crbank scale=3
xload out out out vp vn vtune vdd vss gm w1=1.671u w2=1.671u  $ real pole 1.4767 with biq1's smaller input on out
.ends
