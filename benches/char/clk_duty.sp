* Clock buffer duty error at 45 % and 55 % input duty
.include ../../blocks/bias.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/clk_buf.sp
.include ../../blocks/cml_div2.sp

* supplies and bias
vcc vcc 0 {vcc}
ir vcc iref 250u
xb iref vbn 0 bias
vdr dref 0 {vcc}
vdl dlow 0 {vcc-0.3}

* 8 GHz clock at 45 % duty, 300 mVppd at the matched pins, 19 ps edges, AC-coupled
vap asrcp 0 pwl(0p 0 10p 0 19.5p -0.15 190.5p -0.15 209.5p 0.15 246.75p 0.15 265.75p -0.15 315.5p -0.15) r=190.5p
van asrcn 0 pwl(0p 0 10p 0 19.5p 0.15 190.5p 0.15 209.5p -0.15 246.75p -0.15 265.75p 0.15 315.5p 0.15) r=190.5p
rasp asrcp asrp 50
rasn asrcn asrn 50
casp asrp ainp 10n
casn asrn ainn 10n
xack ainp ainn aep aen aop aon adp adn vbn vcc 0 clk_buf

* slicer and hold clock pins of both halves, and the first divider
xale0 dref dlow aep aen ale0p ale0n vbn vcc 0 cml_latch units=8
xale1 dref dlow aep aen ale1p ale1n vbn vcc 0 cml_latch units=8
xale2 dref dlow aep aen ale2p ale2n vbn vcc 0 cml_latch units=8
xale3 dref dlow aep aen ale3p ale3n vbn vcc 0 cml_latch units=8
xale4 dref dlow aep aen ale4p ale4n vbn vcc 0 cml_latch units=8
cawep aep 0 50f
cawen aen 0 50f
xalo0 dref dlow aop aon alo0p alo0n vbn vcc 0 cml_latch units=8
xalo1 dref dlow aop aon alo1p alo1n vbn vcc 0 cml_latch units=8
xalo2 dref dlow aop aon alo2p alo2n vbn vcc 0 cml_latch units=8
xalo3 dref dlow aop aon alo3p alo3n vbn vcc 0 cml_latch units=8
xalo4 dref dlow aop aon alo4p alo4n vbn vcc 0 cml_latch units=8
cawop aop 0 50f
cawon aon 0 50f
xadiv adp adn a4ip a4in a4qp a4qn a4dp a4dn vbn vcc 0 cml_div2 fu=3
cawdp adp 0 10f
cawdn adn 0 10f
caw4ip a4ip 0 20f
caw4in a4in 0 20f
caw4qp a4qp 0 20f
caw4qn a4qn 0 20f

* 8 GHz clock at 55 % duty, 300 mVppd at the matched pins, 19 ps edges, AC-coupled
vbp bsrcp 0 pwl(0p 0 10p 0 19.5p -0.15 190.5p -0.15 209.5p 0.15 259.25p 0.15 278.25p -0.15 315.5p -0.15) r=190.5p
vbn bsrcn 0 pwl(0p 0 10p 0 19.5p 0.15 190.5p 0.15 209.5p -0.15 259.25p -0.15 278.25p 0.15 315.5p 0.15) r=190.5p
rbsp bsrcp bsrp 50
rbsn bsrcn bsrn 50
cbsp bsrp binp 10n
cbsn bsrn binn 10n
xbck binp binn bep ben bop bon bdp bdn vbn vcc 0 clk_buf

* slicer and hold clock pins of both halves, and the first divider
xble0 dref dlow bep ben ble0p ble0n vbn vcc 0 cml_latch units=8
xble1 dref dlow bep ben ble1p ble1n vbn vcc 0 cml_latch units=8
xble2 dref dlow bep ben ble2p ble2n vbn vcc 0 cml_latch units=8
xble3 dref dlow bep ben ble3p ble3n vbn vcc 0 cml_latch units=8
xble4 dref dlow bep ben ble4p ble4n vbn vcc 0 cml_latch units=8
cbwep bep 0 50f
cbwen ben 0 50f
xblo0 dref dlow bop bon blo0p blo0n vbn vcc 0 cml_latch units=8
xblo1 dref dlow bop bon blo1p blo1n vbn vcc 0 cml_latch units=8
xblo2 dref dlow bop bon blo2p blo2n vbn vcc 0 cml_latch units=8
xblo3 dref dlow bop bon blo3p blo3n vbn vcc 0 cml_latch units=8
xblo4 dref dlow bop bon blo4p blo4n vbn vcc 0 cml_latch units=8
cbwop bop 0 50f
cbwon bon 0 50f
xbdiv bdp bdn b4ip b4in b4qp b4qn b4dp b4dn vbn vcc 0 cml_div2 fu=3
cbwdp bdp 0 10f
cbwdn bdn 0 10f
cbw4ip b4ip 0 20f
cbw4in b4in 0 20f
cbw4qp b4qp 0 20f
cbw4qn b4qn 0 20f

* high time of the even clock over four periods after start-up
* The input rises at 200 ps + k 125 ps, and each fall is sought from 10 ps after its own rise.
.tran 0.5p 1.3n
.meas tran ar0 when v(aep)=v(aen) rise=1 td=0.700n
.meas tran ar1 when v(aep)=v(aen) rise=1 td=0.825n
.meas tran ar2 when v(aep)=v(aen) rise=1 td=0.950n
.meas tran ar3 when v(aep)=v(aen) rise=1 td=1.075n
.meas tran ar4 when v(aep)=v(aen) rise=1 td=1.200n
.meas tran af0 when v(aep)=v(aen) fall=1 td=0.710n
.meas tran af1 when v(aep)=v(aen) fall=1 td=0.835n
.meas tran af2 when v(aep)=v(aen) fall=1 td=0.960n
.meas tran af3 when v(aep)=v(aen) fall=1 td=1.085n
.meas tran duty_out_45_pct param='(af0-ar0+af1-ar1+af2-ar2+af3-ar3)/(ar4-ar0)*100'
.meas tran duty_error_45_ps param='(duty_out_45_pct-50)*1.25'
.meas tran br0 when v(bep)=v(ben) rise=1 td=0.700n
.meas tran br1 when v(bep)=v(ben) rise=1 td=0.825n
.meas tran br2 when v(bep)=v(ben) rise=1 td=0.950n
.meas tran br3 when v(bep)=v(ben) rise=1 td=1.075n
.meas tran br4 when v(bep)=v(ben) rise=1 td=1.200n
.meas tran bf0 when v(bep)=v(ben) fall=1 td=0.710n
.meas tran bf1 when v(bep)=v(ben) fall=1 td=0.835n
.meas tran bf2 when v(bep)=v(ben) fall=1 td=0.960n
.meas tran bf3 when v(bep)=v(ben) fall=1 td=1.085n
.meas tran duty_out_55_pct param='(bf0-br0+bf1-br1+bf2-br2+bf3-br3)/(br4-br0)*100'
.meas tran duty_error_55_ps param='(duty_out_55_pct-50)*1.25'
.end
