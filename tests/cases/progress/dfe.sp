* DFE loop delay
.control
* 8 GHz clock
tran 0.5p 1.6n
quit
.endc
.end
