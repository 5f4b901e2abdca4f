* Clock delay to the slicer clock pins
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

* 8 GHz clock, 300 mVppd at the matched pins, 15 ps edges, 50 ohm a side, AC-coupled
* Start the waveform at zero so the coupling capacitors charge to the input common mode.
vckp srcp 0 pwl(0 0 10p 0 19.5p -0.15 190.5p -0.15 209.5p 0.15 253p 0.15 272p -0.15 315.5p -0.15) r=190.5p
vckn srcn 0 pwl(0 0 10p 0 19.5p 0.15 190.5p 0.15 209.5p -0.15 253p -0.15 272p 0.15 315.5p 0.15) r=190.5p
rsp srcp srp 50
rsn srcn srn 50
csp srp clkinp 10n
csn srn clkinn 10n

* buffer
xck clkinp clkinn ckep cken ckop ckon ckdp ckdn vbn vcc 0 clk_buf

* even half clock pins: three slicers, data hold, error hold
xle0 dref dlow ckep cken le0p le0n vbn vcc 0 cml_latch units=8
xle1 dref dlow ckep cken le1p le1n vbn vcc 0 cml_latch units=8
xle2 dref dlow ckep cken le2p le2n vbn vcc 0 cml_latch units=8
xle3 dref dlow ckep cken le3p le3n vbn vcc 0 cml_latch units=8
xle4 dref dlow ckep cken le4p le4n vbn vcc 0 cml_latch units=8
cwep ckep 0 50f
cwen cken 0 50f

* odd half clock pins
xlo0 dref dlow ckop ckon lo0p lo0n vbn vcc 0 cml_latch units=8
xlo1 dref dlow ckop ckon lo1p lo1n vbn vcc 0 cml_latch units=8
xlo2 dref dlow ckop ckon lo2p lo2n vbn vcc 0 cml_latch units=8
xlo3 dref dlow ckop ckon lo3p lo3n vbn vcc 0 cml_latch units=8
xlo4 dref dlow ckop ckon lo4p lo4n vbn vcc 0 cml_latch units=8
cwop ckop 0 50f
cwon ckon 0 50f

* first divider
xdiv4 ckdp ckdn c4ip c4in c4qp c4qn c4dp c4dn vbn vcc 0 cml_div2 fu=3
cwdp ckdp 0 10f
cwdn ckdn 0 10f
cw4ip c4ip 0 20f
cw4in c4in 0 20f
cw4qp c4qp 0 20f
cw4qn c4qn 0 20f

* measure the first rising and falling crossings after start-up and average them
.tran 0.5p 1.8n
.meas tran in_rise when v(clkinp)=v(clkinn) rise=1 td=1.5n
.meas tran in_fall when v(clkinp)=v(clkinn) fall=1 td=1.5n
.meas tran out_rise when v(ckep)=v(cken) rise=1 td=1.5n
.meas tran out_fall when v(ckep)=v(cken) fall=1 td=1.5n
.meas tran odd_fall when v(ckop)=v(ckon) fall=1 td=1.5n
.meas tran clk_delay_ps param='0.5e12*(out_rise-in_rise+out_fall-in_fall)'
.end
