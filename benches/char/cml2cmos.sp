* cml2cmos characterisation
.include ../../blocks/cml2cmos.sp
.include ../../blocks/bias.sp

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xb iref vbn 0 bias

* clock 2 GHz, D-level, 40 ps edges, 150 ohm per side
vckp ckps 0 pulse({vcc-0.3} {vcc} 0 40p 40p 210p 500p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 0 40p 40p 210p 500p)
rckp ckps ckp 150
rckn ckns ckn 150

* data 2 Gb/s, PRBS7 head then long runs around isolated bits
vdp dps 0 pwl(0p {vcc-0.3+0.3*1} 7000p {vcc-0.3+0.3*1} 7040p {vcc-0.3+0.3*0} 10000p {vcc-0.3+0.3*0} 10040p {vcc-0.3+0.3*1} 10500p {vcc-0.3+0.3*1} 10540p {vcc-0.3+0.3*0} 13000p {vcc-0.3+0.3*0} 13040p {vcc-0.3+0.3*1} 14000p {vcc-0.3+0.3*1} 14040p {vcc-0.3+0.3*0} 16000p {vcc-0.3+0.3*0} 16040p {vcc-0.3+0.3*1} 16500p {vcc-0.3+0.3*1} 16540p {vcc-0.3+0.3*0} 17000p {vcc-0.3+0.3*0} 17040p {vcc-0.3+0.3*1} 17500p {vcc-0.3+0.3*1} 17540p {vcc-0.3+0.3*0} 19000p {vcc-0.3+0.3*0} 19040p {vcc-0.3+0.3*1} 21000p {vcc-0.3+0.3*1} 21040p {vcc-0.3+0.3*0} 22000p {vcc-0.3+0.3*0} 22040p {vcc-0.3+0.3*1} 22500p {vcc-0.3+0.3*1} 22540p {vcc-0.3+0.3*0} 23500p {vcc-0.3+0.3*0} 23540p {vcc-0.3+0.3*1} 27000p {vcc-0.3+0.3*1} 27040p {vcc-0.3+0.3*0} 27500p {vcc-0.3+0.3*0} 27540p {vcc-0.3+0.3*1} 31000p {vcc-0.3+0.3*1} 31040p {vcc-0.3+0.3*0} 34500p {vcc-0.3+0.3*0} 34540p {vcc-0.3+0.3*1} 35000p {vcc-0.3+0.3*1} 35040p {vcc-0.3+0.3*0} 38500p {vcc-0.3+0.3*0} 38540p {vcc-0.3+0.3*1})
vdn dns 0 pwl(0p {vcc-0.3+0.3*0} 7000p {vcc-0.3+0.3*0} 7040p {vcc-0.3+0.3*1} 10000p {vcc-0.3+0.3*1} 10040p {vcc-0.3+0.3*0} 10500p {vcc-0.3+0.3*0} 10540p {vcc-0.3+0.3*1} 13000p {vcc-0.3+0.3*1} 13040p {vcc-0.3+0.3*0} 14000p {vcc-0.3+0.3*0} 14040p {vcc-0.3+0.3*1} 16000p {vcc-0.3+0.3*1} 16040p {vcc-0.3+0.3*0} 16500p {vcc-0.3+0.3*0} 16540p {vcc-0.3+0.3*1} 17000p {vcc-0.3+0.3*1} 17040p {vcc-0.3+0.3*0} 17500p {vcc-0.3+0.3*0} 17540p {vcc-0.3+0.3*1} 19000p {vcc-0.3+0.3*1} 19040p {vcc-0.3+0.3*0} 21000p {vcc-0.3+0.3*0} 21040p {vcc-0.3+0.3*1} 22000p {vcc-0.3+0.3*1} 22040p {vcc-0.3+0.3*0} 22500p {vcc-0.3+0.3*0} 22540p {vcc-0.3+0.3*1} 23500p {vcc-0.3+0.3*1} 23540p {vcc-0.3+0.3*0} 27000p {vcc-0.3+0.3*0} 27040p {vcc-0.3+0.3*1} 27500p {vcc-0.3+0.3*1} 27540p {vcc-0.3+0.3*0} 31000p {vcc-0.3+0.3*0} 31040p {vcc-0.3+0.3*1} 34500p {vcc-0.3+0.3*1} 34540p {vcc-0.3+0.3*0} 35000p {vcc-0.3+0.3*0} 35040p {vcc-0.3+0.3*1} 38500p {vcc-0.3+0.3*1} 38540p {vcc-0.3+0.3*0})
rdp dps dp 150
rdn dns dn 150

* converters: clock load, data load on the clock, data load on the pattern
xclk ckp ckn outc vbn vcc vdd 0 cml2cmos
cloadc outc 0 120f
xdck ckp ckn outk vbn vcc vdd 0 cml2cmos
cloadk outk 0 25f
xdat dp dn outd vbn vcc vdd 0 cml2cmos
cloadd outd 0 25f

.tran 0.5p 40.00n 0 0.5p

* outc
.meas tran cir1 when v(ckp)=v(ckn) rise=1 td=3.00n
.meas tran cif1 when v(ckp)=v(ckn) fall=1 td=3.25n
.meas tran cor1 when v(outc)={vdd/2} rise=1 td=3.00n
.meas tran cof1 when v(outc)={vdd/2} fall=1 td=3.25n
.meas tran cir2 when v(ckp)=v(ckn) rise=1 td=3.50n
.meas tran cif2 when v(ckp)=v(ckn) fall=1 td=3.75n
.meas tran cor2 when v(outc)={vdd/2} rise=1 td=3.50n
.meas tran cof2 when v(outc)={vdd/2} fall=1 td=3.75n
.meas tran cir3 when v(ckp)=v(ckn) rise=1 td=4.00n
.meas tran cif3 when v(ckp)=v(ckn) fall=1 td=4.25n
.meas tran cor3 when v(outc)={vdd/2} rise=1 td=4.00n
.meas tran cof3 when v(outc)={vdd/2} fall=1 td=4.25n
.meas tran cir4 when v(ckp)=v(ckn) rise=1 td=4.50n
.meas tran cif4 when v(ckp)=v(ckn) fall=1 td=4.75n
.meas tran cor4 when v(outc)={vdd/2} rise=1 td=4.50n
.meas tran cof4 when v(outc)={vdd/2} fall=1 td=4.75n
.meas tran cor5 when v(outc)={vdd/2} rise=1 td=5.00n
.meas tran cduty param='(cof1-cor1+cof2-cor2+cof3-cor3+cof4-cor4)/(cor5-cor1)*100'
.meas tran cdr param='(cor1-cir1+cor2-cir2+cor3-cir3+cor4-cir4)/4*1e12'
.meas tran cdf param='(cof1-cif1+cof2-cif2+cof3-cif3+cof4-cif4)/4*1e12'
* outk
.meas tran kir1 when v(ckp)=v(ckn) rise=1 td=3.00n
.meas tran kif1 when v(ckp)=v(ckn) fall=1 td=3.25n
.meas tran kor1 when v(outk)={vdd/2} rise=1 td=3.00n
.meas tran kof1 when v(outk)={vdd/2} fall=1 td=3.25n
.meas tran kir2 when v(ckp)=v(ckn) rise=1 td=3.50n
.meas tran kif2 when v(ckp)=v(ckn) fall=1 td=3.75n
.meas tran kor2 when v(outk)={vdd/2} rise=1 td=3.50n
.meas tran kof2 when v(outk)={vdd/2} fall=1 td=3.75n
.meas tran kir3 when v(ckp)=v(ckn) rise=1 td=4.00n
.meas tran kif3 when v(ckp)=v(ckn) fall=1 td=4.25n
.meas tran kor3 when v(outk)={vdd/2} rise=1 td=4.00n
.meas tran kof3 when v(outk)={vdd/2} fall=1 td=4.25n
.meas tran kir4 when v(ckp)=v(ckn) rise=1 td=4.50n
.meas tran kif4 when v(ckp)=v(ckn) fall=1 td=4.75n
.meas tran kor4 when v(outk)={vdd/2} rise=1 td=4.50n
.meas tran kof4 when v(outk)={vdd/2} fall=1 td=4.75n
.meas tran kor5 when v(outk)={vdd/2} rise=1 td=5.00n
.meas tran kduty param='(kof1-kor1+kof2-kor2+kof3-kor3+kof4-kor4)/(kor5-kor1)*100'
.meas tran kdr param='(kor1-kir1+kor2-kir2+kor3-kir3+kor4-kir4)/4*1e12'
.meas tran kdf param='(kof1-kif1+kof2-kif2+kof3-kif3+kof4-kif4)/4*1e12'
* isolated bits of the pattern, each edge found after its own input edge
.meas tran ia0 when v(outd)={vdd/2} rise=1 td=10.00n
.meas tran ib0 when v(outd)={vdd/2} fall=1 td=10.00n
.meas tran iw0 param='(ib0-ia0)*1e12'
.meas tran il0 param='(ia0-10.00e-9)*1e12'
.meas tran ia1 when v(outd)={vdd/2} rise=1 td=16.00n
.meas tran ib1 when v(outd)={vdd/2} fall=1 td=16.00n
.meas tran iw1 param='(ib1-ia1)*1e12'
.meas tran il1 param='(ia1-16.00e-9)*1e12'
.meas tran ia2 when v(outd)={vdd/2} fall=1 td=16.50n
.meas tran ib2 when v(outd)={vdd/2} rise=1 td=16.50n
.meas tran iw2 param='(ib2-ia2)*1e12'
.meas tran il2 param='(ia2-16.50e-9)*1e12'
.meas tran ia3 when v(outd)={vdd/2} rise=1 td=17.00n
.meas tran ib3 when v(outd)={vdd/2} fall=1 td=17.00n
.meas tran iw3 param='(ib3-ia3)*1e12'
.meas tran il3 param='(ia3-17.00e-9)*1e12'
.meas tran ia4 when v(outd)={vdd/2} rise=1 td=22.00n
.meas tran ib4 when v(outd)={vdd/2} fall=1 td=22.00n
.meas tran iw4 param='(ib4-ia4)*1e12'
.meas tran il4 param='(ia4-22.00e-9)*1e12'
.meas tran ia5 when v(outd)={vdd/2} fall=1 td=27.00n
.meas tran ib5 when v(outd)={vdd/2} rise=1 td=27.00n
.meas tran iw5 param='(ib5-ia5)*1e12'
.meas tran il5 param='(ia5-27.00e-9)*1e12'
.meas tran ia6 when v(outd)={vdd/2} rise=1 td=34.50n
.meas tran ib6 when v(outd)={vdd/2} fall=1 td=34.50n
.meas tran iw6 param='(ib6-ia6)*1e12'
.meas tran il6 param='(ia6-34.50e-9)*1e12'
.meas tran iso_width_min_ps param='min(min(min(min(min(min(iw0,iw1),iw2),iw3),iw4),iw5),iw6)'
.meas tran iso_width_max_ps param='max(max(max(max(max(max(iw0,iw1),iw2),iw3),iw4),iw5),iw6)'
.meas tran lost_pulses param='((il0<0)||(il0>450)||(iw0<350)||(iw0>650)?1:0)+((il1<0)||(il1>450)||(iw1<350)||(iw1>650)?1:0)+((il2<0)||(il2>450)||(iw2<350)||(iw2>650)?1:0)+((il3<0)||(il3>450)||(iw3<350)||(iw3>650)?1:0)+((il4<0)||(il4>450)||(iw4<350)||(iw4>650)?1:0)+((il5<0)||(il5>450)||(iw5<350)||(iw5>650)?1:0)+((il6<0)||(il6>450)||(iw6<350)||(iw6>650)?1:0)'
.meas tran isolated_bits param='7'

* figures
.meas tran duty_cycle_pct param='cduty'
.meas tran duty_error_pct param='abs(cduty-50)'
.meas tran delay_ps param='(cdr+cdf)/2'
.meas tran data_load_duty_error_pct param='abs(kduty-50)'
.meas tran data_load_delay_ps param='(kdr+kdf)/2'
.meas tran delay_skew_ps param='abs((cdr+cdf)/2-(kdr+kdf)/2)'
.end
