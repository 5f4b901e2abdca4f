* offset search
.control
let tstop = 4n
tran 2p $&tstop
quit
.endc
.end
