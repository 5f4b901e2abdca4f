* two codes
.control
tran 1p 4n
meas tran a max v(x)
tran 1p 8n
meas tran b max v(x)
quit
.endc
.end
