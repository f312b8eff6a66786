.subckt bias vcm vbank vp vn vtune ib_csa ib_s2d ib_buf ib_det ib_cmp vdd vss

* reference
xpref vp vp vdd vdd sg13_hv_pmos w=12u l=4u  $ 7 uA, one unit of triode width
xrref vp vss vss rppd w=0.5u l=525u b=0  $ about 270 kohm, (vdd - vsg)/r keeps vcm inside the swing window

* a_v load bias
xpvn vn vp vdd vdd sg13_hv_pmos w=1.7u l=4u
xnvn vn vn vss vss sg13_hv_nmos w=1u l=8u  $ 1 uA diode, copied by every transconductor

* sink reference
xpsink sink vp vdd vdd sg13_hv_pmos w=12u l=4u
xnsink sink sink vss vss sg13_hv_nmos w=4u l=4u  $ 7 uA diode

* vcm replica load
xloadcm vcm vcm vcm vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xnoffset vcm sink vss vss sg13_hv_nmos w=1u l=4u  $ removes the 1.75 uA that the servo resistor adds
xccm vcm vss cap_cmim w=25u l=25u

* g_m servo
xpdelta high vp vdd vdd sg13_hv_pmos w=3u l=4u  $ 1.75 uA through the resistor
xrservo high vcm vss rppd w=0.5u l=283u b=0  $ 147 kohm, the target g_m of one unit of width
xsense error high high vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xpsense error vp vdd vdd sg13_hv_pmos w=3u l=4u  $ balances when g_m times the resistor is one
xcc error vss cap_cmim w=30u l=30u  $ dominant pole of the servo

* v_ds drive
xfollow vdd error vtune vss sg13_hv_nmos w=20u l=1u
xnfollow vtune vn vss vss sg13_hv_nmos w=4u l=8u
xctune vtune vss cap_cmim w=36u l=36u  $ 2 pF

* line decoupling
xcvp vp vdd cap_cmim w=36u l=36u  $ 2 pF
xcvn vn vss cap_cmim w=26u l=26u  $ 1 pF

* bank reference
* Every on bank unit returns its integrating current through vbank, so the line is driven by a
* follower and decoupled, to keep the tone that those currents carry off the integrator nodes.
xpbank bank_gate vp vdd vdd sg13_hv_pmos w=3.4u l=4u  $ 2 uA
xnbank_shift bank_gate bank_gate bank_ref vss sg13_hv_nmos w=2u l=1u  $ the follower's v_gs at its density
xnbank bank_ref bank_ref vss vss sg13_hv_nmos w=2u l=2u  $ about 0.8 V at 2 uA
xcbank_gate bank_gate vss cap_cmim w=20u l=20u
xnbank_follow vdd bank_gate vbank vss sg13_hv_nmos w=10u l=1u  $ 10 uA, a few kohm at the tone
xnbank_sink vbank sink vss vss sg13_hv_nmos w=4.7u l=4u  $ one ib unit
xcbank vbank vss cap_cmim w=58u l=58u  $ 5 pF

* 10 uA sinks
* The csa filters its own bias gates, so its line is left fast here for the start-up.
xncsa ib_csa sink vss vss sg13_hv_nmos w=4.7u l=4u
xns2d ib_s2d sink vss vss sg13_hv_nmos w=4.7u l=4u
xnbuf ib_buf sink vss vss sg13_hv_nmos w=4.7u l=4u
xndet ib_det sink vss vss sg13_hv_nmos w=4.7u l=4u
xncmp ib_cmp sink vss vss sg13_hv_nmos w=4.7u l=4u
.ends
