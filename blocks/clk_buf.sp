* 8 GHz clock buffer
.subckt clk_buf clkinp clkinn ckep cken ckop ckon ckdp ckdn vbn vcc vss
* terminate 50 ohm a side to its own common mode
xrtp clkinp vcm vss rppd w=8u l=1.26u b=0  $ 50 ohm with the head resistance
xrtn clkinn vcm vss rppd w=8u l=1.26u b=0

* set the common mode at 0.76 vcc
* The input emitters then stay low enough for VCE <= 1.6 V at ff and high enough for the tail at ss_cold.
xrcu vcc vcm vss rppd w=1u l=9.1u b=0  $ 2.4 kohm
xrcd vcm vss vss rppd w=1u l=29.1u b=0  $ 7.6 kohm
xccm vcm vss cap_cmim w=20u l=20u

* input pair
* The swing is 0.25 V (125 ohm at 2 mA, wcs), so the latch tails keep 0.39 V at the clock crossing
* at ss_cold, where 0.35 V had left them 0.32 V. The latches' Nx=2 clock pairs still switch on it.
xrlp vcc ap vss rppd w=2u l=0.75u b=0
xrln vcc an vss rppd w=2u l=0.75u b=0
xq1 an clkinp et vss npn13G2 Nx=1  $ 2 mA near peak fT
xq2 ap clkinn et vss npn13G2 Nx=1
xmt et vbn vss vss sg13_lv_nmos w=4u l=0.5u m=8

* followers to the even half, in phase
xqep vcc ap ckep vss npn13G2 Nx=1
xqen vcc an cken vss npn13G2 Nx=1
* Each series rppd is sized at ff and 105 C, where VBE is smallest and the follower sits highest.
* This one drops 0.62 V there at 1.45 mA, which holds the sink to 1.19 V, and 0.69 V at ss_cold,
* where the sink keeps at least 0.49 V.
xrep ckep sep vss rppd w=1u l=1.7u b=0
xren cken sen vss rppd w=1u l=1.7u b=0
xmep sep vbn vss vss sg13_lv_nmos w=4u l=0.5u m=5  $ 1.25 mA slews five latch clock bases
xmen sen vbn vss vss sg13_lv_nmos w=4u l=0.5u m=5

* followers to the odd half, inverted
xqop vcc an ckop vss npn13G2 Nx=1
xqon vcc ap ckon vss npn13G2 Nx=1
xrop ckop sop vss rppd w=1u l=1.7u b=0
xron ckon son vss rppd w=1u l=1.7u b=0
xmop sop vbn vss vss sg13_lv_nmos w=4u l=0.5u m=5
xmon son vbn vss vss sg13_lv_nmos w=4u l=0.5u m=5

* followers to the divider
xqdp vcc ap ckdp vss npn13G2 Nx=1
xqdn vcc an ckdn vss npn13G2 Nx=1
xrdp ckdp sdp vss rppd w=1u l=10.8u b=0  $ 0.70 V at ff and 105 C (sink 1.20 V), 0.78 V at ss_cold (0.49 V)
xrdn ckdn sdn vss rppd w=1u l=10.8u b=0
xmdp sdp vbn vss vss sg13_lv_nmos w=4u l=0.5u m=1  $ 250 uA for one clock base
xmdn sdn vbn vss vss sg13_lv_nmos w=4u l=0.5u m=1

* wire loads
cwinp clkinp vss 5f
cwinn clkinn vss 5f
cwap ap vss 4f
cwan an vss 4f
cwet et vss 2f
cwep ckep vss 3f
cwen cken vss 3f
cwop ckop vss 3f
cwon ckon vss 3f
cwdp ckdp vss 3f
cwdn ckdn vss 3f
.ends clk_buf
