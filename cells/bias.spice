.subckt bias vcm vbank vp vn vtune ib_csa ib_s2d ib_buf ib_det ib_cmp vdd vss

* reference
* The unit current is V_GS of xnref across xrref. xnref runs near its zero temperature
* coefficient density, so the unit current, and vcm with it, drift little with temperature.
xpref vp vp vdd vdd sg13_hv_pmos w=12u l=4u  $ 8.1 uA; each output source copies three quarters of it for one unit of triode width
xnpass vp pass_gate ref vss sg13_hv_nmos w=8u l=2u  $ wide, so that pass_gate leaves the copy its headroom at 2.7 V
xrref ref vss vss rppd w=0.5u l=244u b=0  $ 125 kohm, 1.02 V of V_GS makes the unit current
xpcopy pass_gate vp vdd vdd sg13_hv_pmos w=3u l=4u  $ a quarter of the unit, enough for the loop
xnref pass_gate ref vss vss sg13_hv_nmos w=1u l=4u  $ the unit density of a 4u/4u device, near its zero temperature coefficient
xcpass pass_gate vss cap_cmim w=12u l=12u  $ 0.2 pF, dominant pole of the reference loop

* start-up
* While pass_gate is low, as in the zero-current state, the pull-down draws vp toward vss, so
* the reference diode and its copy conduct and lift pass_gate, which then turns the pull-down
* off. The channel's lines load vp and vtune with tens of picofarads, and the earlier two-diode
* stack took 6 to 10 us after the ramp to start them at ss_cold.
xstart_pull vp start_gate vss vss sg13_hv_nmos w=2u l=1u  $ tens of microamperes while starting
xstart_up start_gate vss vdd vdd sg13_hv_pmos w=0.5u l=100u  $ under 1 uA, the only current the start-up draws once running
xstart_sense start_gate pass_gate vss vss sg13_hv_nmos w=2u l=1u  $ pass_gate runs near 2 V, far above its threshold

* a_v load bias
xpvn vn vp vdd vdd sg13_hv_pmos w=1.7u l=4u
xnvn vn vn vss vss sg13_hv_nmos w=1u l=4u  $ 1 uA diode, copied by every transconductor, short for the sinks' headroom when cold

* sink reference
xpsink cascode vp vdd vdd sg13_hv_pmos w=12u l=4u  $ one unit
xnsink_cascode cascode cascode sink vss sg13_hv_nmos w=4u l=1u  $ the sinks' cascode gate, at the density of their cascodes
xnsink sink sink vss vss sg13_hv_nmos w=4u l=4u  $ unit diode

* vcm replica load
* Two replica units: their output sources carry three quarters of a unit each, so together they
* charge the vcm line after a supply step with half again the current of one full unit, and hold
* it at half the impedance of one replica.
xloadcm vcm vcm vcm vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xloadcm2 vcm vcm vcm vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xnoffset vcm sink vss vss sg13_hv_nmos w=1u l=4u  $ removes the 2 uA that the servo resistor adds
xccm vcm vss cap_cmim w=25u l=25u

* g_m servo
xpdelta high vp vdd vdd sg13_hv_pmos w=3u l=4u  $ 2 uA through the resistor
xrservo high vcm vss rppd w=0.5u l=283u b=0  $ 147 kohm, the target g_m of one unit of width
xsense error high high vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xpsense error vp vdd vdd sg13_hv_pmos w=3u l=4u  $ balances when g_m times the resistor is one
xcc error vss cap_cmim w=24u l=24u  $ 0.9 pF, dominant pole of the servo; vtune settles 9.4 us after a 1 us ramp at ss_hot, with 89 deg of margin

* v_ds drive
xfollow vdd error vtune vss sg13_hv_nmos w=160u l=1u ng=8  $ carries every A_V unit's current, about 250 uA, at the V_GS that 30 uA had in 20 um
xnfollow vtune vn vss vss sg13_hv_nmos w=4u l=4u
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
* The csa filters its own bias gates, so its line is left fast here for the start-up. The
* cascodes hold each sink at the diode's V_DS while the block's diode follows the supply.
xncsa csa_source sink vss vss sg13_hv_nmos w=4.8u l=4u  $ 1.2 units
xncsa_cascode ib_csa cascode csa_source vss sg13_hv_nmos w=4.8u l=1u  $ the density of the cascode diode
xns2d s2d_source sink vss vss sg13_hv_nmos w=4.8u l=4u
xns2d_cascode ib_s2d cascode s2d_source vss sg13_hv_nmos w=4.8u l=1u
xnbuf buf_source sink vss vss sg13_hv_nmos w=4.8u l=4u
xnbuf_cascode ib_buf cascode buf_source vss sg13_hv_nmos w=4.8u l=1u
xndet det_source sink vss vss sg13_hv_nmos w=4.8u l=4u
xndet_cascode ib_det cascode det_source vss sg13_hv_nmos w=4.8u l=1u
xncmp cmp_source sink vss vss sg13_hv_nmos w=4.8u l=4u
xncmp_cascode ib_cmp cascode cmp_source vss sg13_hv_nmos w=4.8u l=1u
.ends
