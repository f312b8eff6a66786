.subckt biq1 in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss

* twice the unit stage in impedance, for half its noise power

* first integrator
xin a in in vp vn vtune vdd vss gm w1=2.4u w2=2.6u  $ dc gain 1.86 behind the s2d's 2.45, fingers of 0.6 and 0.52 um
xloss a a inverse vp vn vtune vdd vss gm w1=2.28u w2=1u l2=21u  $ feedback g of a 0.38 um device, kept 0.5 um a finger
xca a b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank scale=2

* second integrator
xint out a out vp vn vtune vdd vss gm w1=2.28u w2=2.28u
xcb out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank scale=2

* inverting stage
xinv inverse out inverse vp vn vtune vdd vss gm w1=1.2u w2=1.2u
.ends
