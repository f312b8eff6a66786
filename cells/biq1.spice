.subckt biq1 in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss

* twice the unit stage in impedance, for half its noise power

* first integrator
xin a in in vp vn vtune vdd vss gm w1=2.26u w2=2.44u  $ dc gain 1.75 behind the s2d's 2.45, fingers of 0.57 and 0.49 um, 6 % below the unit stage's 1.86 to keep the channel near 20 mV/fC after cr was scaled
xloss a a inverse vp vn vtune vdd vss gm w1=2.28u w2=1u l2=21u  $ feedback g of a 0.38 um device, kept 0.5 um a finger
xca a b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss ibank scale=2

* second integrator
xint out a out vp vn vtune vdd vss gm w1=2.28u w2=2.28u
xcb out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss ibank scale=2

* inverting stage
xinv inverse out inverse vp vn vtune vdd vss gm w1=1.2u w2=1.2u
.ends
