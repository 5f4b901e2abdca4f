* CTLE gain from the pads, codes 15 and 0
.include ../blocks/esd_pad.sp
.include ../blocks/level_up.sp
.include ../blocks/rx_term.sp
.include ../blocks/bias.sp
.include ../blocks/ctle.sp

.param code=15

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xbias iref vbn 0 bias

* differential source, 50 ohm a side, AC-coupled as on the board
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp acp 50
rsn srcn acn 50
ccp acp padp 100n
ccn acn padn 100n

* front end
xpadp padp vcc 0 esd_pad
xpadn padn vcc 0 esd_pad
xterm padp padn vtt 0 vcc vdd 0 rx_term
xctle padp padn outp outn b3 b2 b1 b0 vbn vcc vdd 0 ctle

* boost code
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* six slicer inputs and 30 fF of wire on each output
cloadp outp 0 78f
cloadn outn 0 78f

.control
set wr_singlescale
set wr_vecnames

* sweep the top code
alterparam code=15
reset
ac dec 40 10e6 20e9
let top = v(outp) - v(outn)

* sweep the bottom code
alterparam code=0
reset
ac dec 40 10e6 20e9
let bottom = v(outp) - v(outn)
let top = ac1.top

wrdata ctle_gain.data top bottom
.endc

.end
