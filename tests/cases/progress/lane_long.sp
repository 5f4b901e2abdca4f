* lane_long at tt
.tran 2p 1.2e-07
.control
run
quit
.endc
.end
