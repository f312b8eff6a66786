.subckt analog in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd vss

* bias
xbias vcm vbank vp vn vtune ib_csa ib_s2d ib_buf ib_det ib_cmp vdd vss bias

* level shifters
xup4 code4 b4 b4n vddd vdd vss level_up
xup3 code3 b3 b3n vddd vdd vss level_up
xup2 code2 b2 b2n vddd vdd vss level_up
xup1 code1 b1 b1n vddd vdd vss level_up
xup0 code0 b0 b0n vddd vdd vss level_up
xuph half bh bhn vddd vdd vss level_up
xupstrobe strobe strobe_hv strobe_hvn vddd vdd vss level_up
xuphold hold hold_hv hold_hvn vddd vdd vss level_up

* front end
xcsa in csa_out hold_hv hold_hvn ib_csa vdd vss csa
xs2d csa_out s2dp s2dn vcm ib_s2d vdd vss s2d

* shaper, both sides
xcrp s2dp crp b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss cr
xcrn s2dn crn b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss cr
xbiq1p crp biq1p b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq1
xbiq1n crn biq1n b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss biq1
xtone_in tone toneac vp vn vtune vdd vss tone_in
xcore biq1p biq1n toneac shp shn sum sumref b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vcm vbank vdd vss core

* output
xbuffer shp shn outp outn ib_buf vdd vss buffer

* calibration path; the detector reads negative while the filter is too fast
xdetector sum sumref detp detn ib_det vdd vss phase_det
xcomparator detn detp strobe_hv decision ib_cmp vdd vddd vss comparator

* estimated wire loads; the core's own outputs carry their extracted wiring
xwcsa csa_out vss cparasitic c=20f
xws2dp s2dp vss cparasitic c=15f
xws2dn s2dn vss cparasitic c=15f
xwcrp crp vss cparasitic c=10f
xwcrn crn vss cparasitic c=10f
xwbiq1p biq1p vss cparasitic c=10f
xwbiq1n biq1n vss cparasitic c=10f
.ends
