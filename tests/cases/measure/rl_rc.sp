* Differential port, 50 ohm and 200 fF per side
ip n p dc 0 ac 1
rp p mid 50
rn n mid 50
vmid mid 0 dc 0
cp p 0 200f
cn n 0 200f

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 20g
* 1 A into the port, so the differential voltage is the impedance
let zdiff = v(p) - v(n)
wrdata rl_rc.txt zdiff
.endc
.end
