* Passive zero at 1 GHz and pole at 10 GHz, differential
vp inp 0 dc 0 ac 0.5
vn inn 0 dc 0 ac -0.5
r1p inp outp 900
c1p inp outp 176.8388f
r2p outp 0 100
r1n inn outn 900
c1n inn outn 176.8388f
r2n outn 0 100

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 20g
let vdiff = v(outp) - v(outn)
wrdata peaking_rc.txt vdiff
.endc
.end
