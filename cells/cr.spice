.subckt cr in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss
xcap in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vdd vss crbank
xload out out out vp vn vtune vdd vss gm w1=0.59u w2=0.59u  $ real pole 1.4767
.ends
