.subckt cr in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss
xcap in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss crbank
xload out out out vp vn vtune vdd vss gm w1=0.557u w2=0.557u  $ real pole 1.4767 with biq1's smaller input on out
.ends
