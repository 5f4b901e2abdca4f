* Differential input impedance at the pads
.include ../blocks/esd_pad.sp
.include ../blocks/level_up.sp
.include ../blocks/rx_term.sp
.include ../blocks/bias.sp
.include ../blocks/ctle.sp

.param code=0

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xbias iref vbn 0 bias

* 100 ohm differential port, AC-coupled
vport srcp srcn dc 0 ac 1
rportp srcp acp 50
rportn srcn acn 50
ccp acp padp 100n
ccn acn padn 100n
rref srcn 0 1g

* receiver
xpadp padp vcc 0 esd_pad
xpadn padn vcc 0 esd_pad
xterm padp padn vtt 0 vcc vdd 0 rx_term
xctle padp padn outp outn b3 b2 b1 b0 vbn vcc vdd 0 ctle
cloadp outp 0 78f
cloadn outn 0 78f

* spare pad at the pad bias, for its capacitance
epadbias padbias 0 vtt 0 1
vpadtest padtest padbias dc 0 ac 1
xpadt padtest vcc 0 esd_pad

* boost code
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

.control
set wr_singlescale
set wr_vecnames

* sweep the top code
* Both codes are written because the worse one changes with the corner (the bottom code
* has the larger input capacitance, the top code a slightly negative input conductance).
alterparam code=15
reset
ac dec 40 100e6 8e9
let zdiff_top = (v(padp) - v(padn)) / (-i(vport))

* sweep the bottom code
alterparam code=0
reset
ac dec 40 100e6 8e9
let zdiff = (v(padp) - v(padn)) / (-i(vport))
let zdiff_top = ac1.zdiff_top

* pad capacitance, ESD and metal, at 100 MHz and 8 GHz
let pad_ff = imag(-i(vpadtest))/(2*pi*frequency)*1e15
meas ac pad_cap_ff find pad_ff at=100e6
meas ac pad_cap_8g_ff find pad_ff at=8e9

wrdata rl_zdiff.data zdiff zdiff_top
.endc

.end
