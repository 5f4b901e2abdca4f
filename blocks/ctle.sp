* Hybrid passive/active CTLE
.subckt ctle inp inn outp outn b3 b2 b1 b0 vbn vcc vdd vss
* passive high-pass
* The shunt sits across the bases, so the input common mode stays at vtt. Its 4.2 kohm
* leaves the divider nearly flat against the pair's input capacitance at the bottom code.
xrsp inp bp vss rppd w=1u l=4u b=0  $ 1.1 kohm with 54 fF, zero near 2.7 GHz
xrsn inn bn vss rppd w=1u l=4u b=0
xcsp inp bp cap_cmim w=6u l=6u  $ under 20 fF at the pad in series with the base
xcsn inn bn cap_cmim w=6u l=6u
xrd bp bn vss rppd w=1u l=16u b=0

* degenerated pair
xq1 outn bp e1 vss npn13G2 Nx=4  $ 2.5x the gm of Nx=1 at 3.5 mA, whose emitter resistance dominates
xq2 outp bn e2 vss npn13G2 Nx=4
xre e1 e2 vss rppd w=2u l=2.2u b=0  $ 320 ohm, 12 to 14 dB of switchable boost
xt1 e1 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=14  $ 3.5 mA
xt2 e2 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=14

* neutralize the pair
* Without these the Miller capacitance adds about 10 fF at each input at the top code and
* steals passive boost there.
xcnp bp outp cap_cmim w=3u l=3u  $ 14 fF, near the pair's collector-base capacitance
xcnn bn outn cap_cmim w=3u l=3u

* boost bank, binary
* Keep the switches small (6 um per 75 fF unit). Each off capacitor stays in series with its
* switch's drain capacitance, and that residue sets the bottom-code peaking.
xc0p e1 d0p cap_cmim w=7u l=7u
xc0n e2 d0n cap_cmim w=7u l=7u
xc1p e1 d1p cap_cmim w=7u l=14u
xc1n e2 d1n cap_cmim w=7u l=14u
xc2p e1 d2p cap_cmim w=14u l=14u
xc2n e2 d2n cap_cmim w=14u l=14u
xc3p e1 d3p cap_cmim w=14u l=28u
xc3n e2 d3n cap_cmim w=14u l=28u
xs0p d0p b0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xs0n d0n b0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xs1p d1p b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xs1n d1n b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xs2p d2p b2 vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xs2n d2n b2 vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xs3p d3p b3 vss vss sg13_lv_nmos w=48u l=0.13u ng=16
xs3n d3n b3 vss vss sg13_lv_nmos w=48u l=0.13u ng=16

* hold off plates at ground
xh0p d0p vss vss rhigh w=0.5u l=10u b=0
xh0n d0n vss vss rhigh w=0.5u l=10u b=0
xh1p d1p vss vss rhigh w=0.5u l=10u b=0
xh1n d1n vss vss rhigh w=0.5u l=10u b=0
xh2p d2p vss vss rhigh w=0.5u l=10u b=0
xh2n d2n vss vss rhigh w=0.5u l=10u b=0
xh3p d3p vss vss rhigh w=0.5u l=10u b=0
xh3n d3n vss vss rhigh w=0.5u l=10u b=0

* loads
xrlp vcc outp vss rppd w=2u l=1.25u b=0  $ 197 ohm, output common mode near vcc - 0.73 V
xrln vcc outn vss rppd w=2u l=1.25u b=0

* folded active inductor
* The inductor devices hang from the outputs into their own tail, so the outputs sit at the
* load resistors' level rather than one VBE below vcc.
xqfp outp gp fp vss npn13G2 Nx=1
xqfn outn gn fn vss npn13G2 Nx=1
xrfp outp gp vss rhigh w=0.5u l=2u b=0  $ 6.8 kohm, inductive rise near 8 GHz
xrfn outn gn vss rhigh w=0.5u l=2u b=0
xrep fp ft vss rppd w=1u l=2u b=0  $ 590 ohm keeps the inductor pair linear to 0.35 V of output
xren fn ft vss rppd w=1u l=2u b=0
xtf ft vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2  $ 0.25 mA a side keeps the fixed peaking near 1 dB

* wire loads
cwbp bp vss 3f
cwbn bn vss 3f
cwe1 e1 vss 5f
cwe2 e2 vss 5f
cwft ft vss 2f
cwop outp vss 5f
cwon outn vss 5f
.ends ctle
