.subckt limiter in hip hin lop lon gate vdd vss

* input coupling
xcouple in input cap_cmim w=26u l=26u  $ 1 pF
xreturn input lift vss rhigh w=0.5u l=172u b=0  $ 500k, 320 kHz: settles within a strobe after the supply ramp and code steps

* lift and floor
* Every stage but the last returns its loads to the lift, a pmos diode that tracks the
* source-gate voltage of the gilbert quads, so the gilbert tail pairs stay saturated.
xlift lift vss vss lift sg13_hv_pmos w=16u l=0.4u  $ 8 uA at the quad's current density
xclift lift vss cap_cmim w=18u l=18u
xfloor floor vss vss rhigh w=0.5u l=34u b=0  $ 100k, 0.2 V at 2 uA keeps the quads saturated
xcfloor floor vss cap_cmim w=13u l=13u

* first stage
xtail1 tail1 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2  $ 2 uA unit
xm1 first_n input tail1 tail1 sg13_hv_pmos w=16u l=1.6u  $ 26 um2: its offset against a 15 mV tone sets the duty, which the detector reads as phase
xm2 first_p lift tail1 tail1 sg13_hv_pmos w=16u l=1.6u
xr1 first_n lift vss rhigh w=0.5u l=67.6u b=0  $ 200k, 0.4 V swing, gain 3.3
xr2 first_p lift vss rhigh w=0.5u l=67.6u b=0

* second stage
xtail2 tail2 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xm3 second_n first_p tail2 tail2 sg13_hv_pmos w=4u l=0.4u
xm4 second_p first_n tail2 tail2 sg13_hv_pmos w=4u l=0.4u
xr3 second_n lift vss rhigh w=0.5u l=67.6u b=0
xr4 second_p lift vss rhigh w=0.5u l=67.6u b=0

* third stage
xtail3 tail3 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xm5 third_n second_p tail3 tail3 sg13_hv_pmos w=4u l=0.4u
xm6 third_p second_n tail3 tail3 sg13_hv_pmos w=4u l=0.4u
xr5 third_n lift vss rhigh w=0.5u l=67.6u b=0
xr6 third_p lift vss rhigh w=0.5u l=67.6u b=0

* output to the gilbert tail pairs, on the lift
xtail4 tail4 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xm7 hin third_p tail4 tail4 sg13_hv_pmos w=4u l=0.4u
xm8 hip third_n tail4 tail4 sg13_hv_pmos w=4u l=0.4u
xr7 hin lift vss rhigh w=0.5u l=67.6u b=0
xr8 hip lift vss rhigh w=0.5u l=67.6u b=0

* output to the gilbert quads, on the floor
xtail5 tail5 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xm9 lon third_p tail5 tail5 sg13_hv_pmos w=4u l=0.4u
xm10 lop third_n tail5 tail5 sg13_hv_pmos w=4u l=0.4u
xr9 lon floor vss rhigh w=0.5u l=67.6u b=0
xr10 lop floor vss rhigh w=0.5u l=67.6u b=0

* wire loads
xw1 input vss cparasitic c=5f
xw2 first_n vss cparasitic c=4f
xw3 first_p vss cparasitic c=4f
xw4 second_n vss cparasitic c=4f
xw5 second_p vss cparasitic c=4f
xw6 third_n vss cparasitic c=4f
xw7 third_p vss cparasitic c=4f
xw8 hin vss cparasitic c=8f
xw9 hip vss cparasitic c=8f
xw10 lon vss cparasitic c=8f
xw11 lop vss cparasitic c=8f
.ends
