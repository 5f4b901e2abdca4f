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
* Each side is two Nx=2 halves, drawn ABBA in one row so that both sides share a centroid.
xq1a outn bp e1 vss npn13G2 Nx=2  $ Nx=4 a side, 2.5x the gm of Nx=1 at 3.5 mA, whose emitter resistance dominates
xq1b outn bp e1 vss npn13G2 Nx=2
xq2a outp bn e2 vss npn13G2 Nx=2
xq2b outp bn e2 vss npn13G2 Nx=2
xre e1 e2 vss rppd w=2u l=2.1u b=0  $ 307 ohm holds code-0 peaking under 3 dB at ss once drawn (358 ohm gave 3.27 dB)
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
* Every capacitor is m units of one 7 um cell, so the binary ratios rest on the unit's matching.
xc0p e1 d0p cap_cmim w=7u l=7u
xc0n e2 d0n cap_cmim w=7u l=7u
xc1p e1 d1p cap_cmim w=7u l=7u m=2
xc1n e2 d1n cap_cmim w=7u l=7u m=2
xc2p e1 d2p cap_cmim w=7u l=7u m=4
xc2n e2 d2n cap_cmim w=7u l=7u m=4
xc3p e1 d3p cap_cmim w=7u l=7u m=8
xc3n e2 d3n cap_cmim w=7u l=7u m=8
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
* Each load is two 1 um segments, drawn n p p n across the axis.
* The 0.42 V drop at 3.75 mA leaves the summer pairs under 1.6 V of VCE at full pad swing, and
* the full-steered swing of 0.4 V a side keeps this pair there with vtt at 0.38 vcc + 0.62 VBE.
xrlpa vcc outp vss rppd w=1u l=0.6u b=0  $ 113 ohm a pair
xrlpb vcc outp vss rppd w=1u l=0.6u b=0
xrlna vcc outn vss rppd w=1u l=0.6u b=0
xrlnb vcc outn vss rppd w=1u l=0.6u b=0

* folded active inductor
* The inductor devices hang from the outputs into their own tail, so the outputs sit at the
* load resistors' level rather than one VBE below vcc.
xqfp outp gp fp vss npn13G2 Nx=1
xqfn outn gn fn vss npn13G2 Nx=1
xrfp outp gp vss rhigh w=0.5u l=2u b=0  $ 6.8 kohm, inductive rise near 8 GHz
xrfn outn gn vss rhigh w=0.5u l=2u b=0
* 1.8 kohm drops 0.45 V, which keeps the inductor tail under 1.32 V at ff and 105 C. It also
* weakens the inductive rise, which took 1.1 dB off the code-0 peaking with the lower load.
xrep fp ft vss rppd w=1u l=6.7u b=0  $ 1.8 kohm, linear past 0.35 V of output
xren fn ft vss rppd w=1u l=6.7u b=0
xtf ft vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2  $ 0.25 mA a side

.ends ctle
