.subckt biq1 in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss

* first integrator
xin a in in vp vn vtune vdd vss gm w1=1.2u w2=1.3u  $ dc gain 1.86 behind the s2d's 2.45, fingers of 0.6 and 0.43 um
xloss a a inverse vp vn vtune vdd vss gm w1=1.14u w2=0.5u l2=21u  $ feedback g of a 0.19 um device, kept 0.5 um wide
xca a b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank

* second integrator
xint out a out vp vn vtune vdd vss gm w1=1.14u w2=1.14u
xcb out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank

* inverting stage
xinv inverse out inverse vp vn vtune vdd vss gm w1=0.6u w2=0.6u
.ends
