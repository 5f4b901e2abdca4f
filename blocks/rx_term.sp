* Input termination
.include level_up.sp

.subckt rx_term inp inn vtt cal_short vcc vdd vss
* terminate, 14 ohm of each side in the contact heads
xrp inp vtt vss rppd w=5u l=0.695u b=0  $ 50 ohm at tt, l on the 5 nm grid
xrn inn vtt vss rppd w=5u l=0.695u b=0

* vtt replica
* vtt sits at 0.38 vcc + 0.62 VBE (1.76 V at ss_cold, 1.93 V at ff and -20 C). The CTLE
* collectors follow vcc, so vtt must rise with it to keep the input pair's VCE under 1.6 V at
* full pad swing, while the emitters stay low enough for the sg13_lv tails at ff.
xr1 vcc vtt vss rppd w=1u l=5.75u b=0  $ 1.55 kohm, 0.4 mA replica at ss_cold
xqr vtt vtt er vss npn13G2 Nx=1
xr2 er vss vss rppd w=1u l=9.4u b=0  $ 2.5 kohm, 1.6 x xr1 sets the vcc share
xcd vtt vss cap_cmim w=36u l=36u  $ 2 pF sets the common-mode corner near 50 MHz

* calibration short
* Use a thick-oxide pMOS with its well on vtt, which gets the whole of vtt as gate drive and
* no body effect. An nMOS would get under 1 V above the pads and stay off at ss.
xinp cal_n cal_short vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn cal_n cal_short vss vss sg13_lv_nmos w=0.5u l=0.13u
xls cal_n gate vcc vdd vss level_up
xsh inp gate inn vtt sg13_hv_pmos w=10u l=0.45u  $ 1.1 to 1.5 kohm on, 9 fF a side off with wiring
.ends rx_term
