.subckt bank top b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss fixed=26 scale=1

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
.ends
