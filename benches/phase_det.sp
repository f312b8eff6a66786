Phase detector: settled output at 60, 88, 90, 92 and 120 degrees of lag
.option method=gear reltol=1e-4
.param ftone=2.7meg vcm=1.65 settle=10.2963u stop=14u

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* 10 uA sinks for each ib, fed from their own supply
vbench bench 0 {vdd}
iref bench reference 10u
xmref reference reference 0 0 sg13_hv_nmos w=4u l=4u
xms1 ib1 reference 0 0 sg13_hv_nmos w=4u l=4u
xms2 ib2 reference 0 0 sg13_hv_nmos w=4u l=4u
xms3 ib3 reference 0 0 sg13_hv_nmos w=4u l=4u
xms4 ib4 reference 0 0 sg13_hv_nmos w=4u l=4u
xms5 ib5 reference 0 0 sg13_hv_nmos w=4u l=4u

* tones through a summer's output impedance, sig lagging ref
vref reftone 0 sin({vcm} 75m {ftone} 0 0 0)
rref reftone ref 20k
vsig1 sigtone1 0 sin({vcm} 40m {ftone} 0 0 -60)
vsig2 sigtone2 0 sin({vcm} 40m {ftone} 0 0 -88)
vsig3 sigtone3 0 sin({vcm} 40m {ftone} 0 0 -90)
vsig4 sigtone4 0 sin({vcm} 40m {ftone} 0 0 -92)
vsig5 sigtone5 0 sin({vcm} 40m {ftone} 0 0 -120)
rsig1 sigtone1 sig1 20k
rsig2 sigtone2 sig2 20k
rsig3 sigtone3 sig3 20k
rsig4 sigtone4 sig4 20k
rsig5 sigtone5 sig5 20k

xpd1 sig1 ref outp1 outn1 ib1 vdd 0 phase_det
xpd2 sig2 ref outp2 outn2 ib2 vdd 0 phase_det
xpd3 sig3 ref outp3 outn3 ib3 vdd 0 phase_det
xpd4 sig4 ref outp4 outn4 ib4 vdd 0 phase_det
xpd5 sig5 ref outp5 outn5 ib5 vdd 0 phase_det

* comparator input pair as load
xl1p outp1 0 cap_cmim w=7u l=7u
xl1n outn1 0 cap_cmim w=7u l=7u
xl2p outp2 0 cap_cmim w=7u l=7u
xl2n outn2 0 cap_cmim w=7u l=7u
xl3p outp3 0 cap_cmim w=7u l=7u
xl3n outn3 0 cap_cmim w=7u l=7u
xl4p outp4 0 cap_cmim w=7u l=7u
xl4n outn4 0 cap_cmim w=7u l=7u
xl5p outp5 0 cap_cmim w=7u l=7u
xl5n outn5 0 cap_cmim w=7u l=7u

.save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) i(vsupply)
.tran 2n {stop}

.meas tran out_60_mv avg par('1000*(v(outp1)-v(outn1))') from={settle} to={stop}
.meas tran out_88_mv avg par('1000*(v(outp2)-v(outn2))') from={settle} to={stop}
.meas tran out_90_mv avg par('1000*(v(outp3)-v(outn3))') from={settle} to={stop}
.meas tran out_92_mv avg par('1000*(v(outp4)-v(outn4))') from={settle} to={stop}
.meas tran out_120_mv avg par('1000*(v(outp5)-v(outn5))') from={settle} to={stop}
.meas tran ripple_90_mv pp par('1000*(v(outp3)-v(outn3))') from={settle} to={stop}
.meas tran common_mode_v avg par('(v(outp3)+v(outn3))/2') from={settle} to={stop}
.meas tran slope_mv_deg param='(out_88_mv-out_92_mv)/4'
.meas tran supply_ua avg par('-1e6*i(vsupply)/5') from={settle} to={stop}
.end
