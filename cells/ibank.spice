.subckt ibank top b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss fixed=26 scale=1

* fixed part
xc0 top vss cap_cmim w=2.58u l=2.58u m={fixed*scale}  $ 26 units: ss_hot to ff_cold within codes 2 to 29, one step within 3 %

* switched units
xc4 top p4 cap_cmim w=2.58u l=2.58u m={16*scale}
xc3 top p3 cap_cmim w=2.58u l=2.58u m={8*scale}
xc2 top p2 cap_cmim w=2.58u l=2.58u m={4*scale}
xc1 top p1 cap_cmim w=2.58u l=2.58u m={2*scale}
xc0u top p0 cap_cmim w=2.58u l=2.58u m={scale}
xch top ph cap_cmim w=2.58u l=1.29u m={scale}

* plate switches to vbank
xs4 p4 b4 vbank vss sg13_hv_nmos w={2u*scale} l=0.5u  $ r c phase at the tone far below 0.3 degree
xs3 p3 b3 vbank vss sg13_hv_nmos w={1u*scale} l=0.5u
xs2 p2 b2 vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xs1 p1 b1 vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xs0 p0 b0 vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xsh ph bh vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u
* plate wiring of the drawn bank, per plate, scaled with the bank
* An off plate's wiring to ground stays in series with its units, so the stages that take biq2's
* code carry what biq2's drawn plates carry (signoff extract of the core, bank A).
xw4 p4 vss cparasitic c={scale*14.6f}
xw3 p3 vss cparasitic c={scale*7.0f}
xw2 p2 vss cparasitic c={scale*3.7f}
xw1 p1 vss cparasitic c={scale*2.0f}
xw0 p0 vss cparasitic c={scale*0.98f}
xwh ph vss cparasitic c={scale*0.73f}
xt4 top p4 cparasitic c={scale*6.7f}
xt3 top p3 cparasitic c={scale*2.86f}
xt2 top p2 cparasitic c={scale*1.44f}
xt1 top p1 cparasitic c={scale*0.73f}
xt0 top p0 cparasitic c={scale*0.39f}
xth top ph cparasitic c={scale*0.41f}
.ends
