.subckt crbank in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss fixed=26 scale=1

* fixed part
xc0 in out cap_cmim w=2.58u l=2.58u m={fixed*scale}  $ as the bank's fixed part

* switched units
xc4 in p4 cap_cmim w=2.58u l=2.58u m={16*scale}
xc3 in p3 cap_cmim w=2.58u l=2.58u m={8*scale}
xc2 in p2 cap_cmim w=2.58u l=2.58u m={4*scale}
xc1 in p1 cap_cmim w=2.58u l=2.58u m={2*scale}
xc0u in p0 cap_cmim w=2.58u l=2.58u m={scale}
xch in ph cap_cmim w=2.58u l=1.29u m={scale}

* complementary series switches
* the plates carry the whole s2d swing around vcm, so each switch is a full transmission gate
xn4 p4 b4 out vss sg13_hv_nmos w={4u*scale} l=0.5u
xp4 p4 b4n out vdd sg13_hv_pmos w={8u*scale} l=0.5u
xn3 p3 b3 out vss sg13_hv_nmos w={2u*scale} l=0.5u
xp3 p3 b3n out vdd sg13_hv_pmos w={4u*scale} l=0.5u
xn2 p2 b2 out vss sg13_hv_nmos w={1u*scale} l=0.5u
xp2 p2 b2n out vdd sg13_hv_pmos w={2u*scale} l=0.5u
xn1 p1 b1 out vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xp1 p1 b1n out vdd sg13_hv_pmos w={1u*scale} l=0.5u
xn0 p0 b0 out vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xp0 p0 b0n out vdd sg13_hv_pmos w={1u*scale} l=0.5u
xnh ph bh out vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xph ph bhn out vdd sg13_hv_pmos w={1u*scale} l=0.5u

* off plate keepers
* A floating plate settles where its junctions leak, near 0 V at ss_cold, and the 0.6 V negative
* swing of a 50 fC pulse then turns its n switch on. Off plates are held at vbank instead.
xk4 p4 b4n vbank vss sg13_hv_nmos w={2u*scale} l=0.5u  $ as the bank's plate switches
xk3 p3 b3n vbank vss sg13_hv_nmos w={1u*scale} l=0.5u  $ width follows the unit count
xk2 p2 b2n vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u  $ smallest width from here on
xk1 p1 b1n vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xk0 p0 b0n vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u
xkh ph bhn vbank vss sg13_hv_nmos w={0.5u*scale} l=0.5u

* plate wiring as in the drawn integrator banks, per plate, scaled with the bank
xw4 p4 vss cparasitic c={scale*14.6f}
xw3 p3 vss cparasitic c={scale*7.0f}
xw2 p2 vss cparasitic c={scale*3.7f}
xw1 p1 vss cparasitic c={scale*2.0f}
xw0 p0 vss cparasitic c={scale*0.98f}
xwh ph vss cparasitic c={scale*0.73f}
xt4 in p4 cparasitic c={scale*6.7f}
xt3 in p3 cparasitic c={scale*2.86f}
xt2 in p2 cparasitic c={scale*1.44f}
xt1 in p1 cparasitic c={scale*0.73f}
xt0 in p0 cparasitic c={scale*0.39f}
xth in ph cparasitic c={scale*0.41f}
.ends
