.subckt biq2 in tone out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss

* first integrator with tone input
xin a in tone vp vn vtune vdd vss gm w1=3.27u w2=0.88u  $ tone device sized so that the summer and its replica carry equal tone
xloss a a inverse vp vn vtune vdd vss gm w1=0.96u w2=0.86u
xca a b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank fixed=16  $ 10 units fewer, for the 106 fF that the drawn core adds to a

* second integrator
* node a is scaled to 0.75 of its natural swing to keep it within 0.5 V
xint out a out vp vn vtune vdd vss gm w1=1.28u w2=0.96u
xcb out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank fixed=16  $ 10 units fewer, for the 100 fF that the drawn core adds to out

* inverting stage
xinv inverse out inverse vp vn vtune vdd vss gm w1=0.6u w2=0.6u
.ends
