Vilcor tone residue at the output, manual code, one mismatch sample a run
.include $ROOT/top/analog.spice
.include $ROOT/top/tone.spice

.param mcode=13
.param bit4='floor(mcode/16)' bit3='floor(mcode/8)-2*floor(mcode/16)' bit2='floor(mcode/4)-2*floor(mcode/8)'
.param bit1='floor(mcode/2)-2*floor(mcode/4)' bit0='mcode-2*floor(mcode/2)'

vsup supply 0 {vdd}
rsup supply vdd 0.5
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 0.5

cdet in 0 5p
ileak in 0 1n

vtone tonesource 0 dc 0 ac 0.05
rtone tonesource tone 1k

vcode4 code4source 0 {bit4*vddd}
rcode4 code4source code4 50
vcode3 code3source 0 {bit3*vddd}
rcode3 code3source code3 50
vcode2 code2source 0 {bit2*vddd}
rcode2 code2source code2 50
vcode1 code1source 0 {bit1*vddd}
rcode1 code1source code1 50
vcode0 code0source 0 {bit0*vddd}
rcode0 code0source code0 50
vhalf halfsource 0 {vddd}
rhalf halfsource half 50
rstrobe strobe 0 50
rhold hold 0 50

xdut in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd 0 analog

coutp outp 0 1p
coutn outn 0 1p
cdecision decision 0 10f

.ac lin 1 {ftone} {ftone}

.control
run
let residue_mv = 1000*mag(v(outp)-v(outn))
let shaper_diff_mv = 1000*mag(v(xdut.shp)-v(xdut.shn))
print residue_mv shaper_diff_mv
.endc
.end
