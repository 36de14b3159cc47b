sampler regeneration, clock to q, power and polarity check
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

.param ui=71.43p tper={4*ui} t0=150p vcm=0.5 rsrc={200*rfactor}
.param small=10m large=100m

* supplies ramp up from zero because the operating point at ss and 0 C fails to converge with them on
Vbench vddb 0 pwl(0 0 20p {vdd})
Vsmall vdds 0 pwl(0 0 20p {vdd})
Vlarge vddl 0 pwl(0 0 20p {vdd})
Vkick vddk 0 pwl(0 0 20p {vdd})

* clocks with 8 ps 20-80% edges behind the clock buffer output resistance
Vck cksrc 0 pulse(0 {vdd} {t0} 13p 13p {tper/2-13p} {tper})
Rcks cksrc clks {400*rfactor}
Rckl cksrc clkl {400*rfactor}
Rckk cksrc clkk {400*rfactor}
Cw_clks clks 0 {1f*cfactor}
Cw_clkl clkl 0 {1f*cfactor}
Cw_clkk clkk 0 {1f*cfactor}

* retiming flip-flop input with its master open, and the wire, as the q load
.subckt bench_qload d vdd vss
Nt d vdd m1 vss nmos_lvt l=20n nfin=1
Npt d vss m1 vdd pmos_lvt l=20n nfin=1
Np m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nn m2 m1 vss vss nmos_lvt l=20n nfin=1
Npk m1 vdd vdd vdd pmos_lvt l=20n nfin=1
Nnk m1 vss vss vss nmos_lvt l=20n nfin=1
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
Cw_d d vss {1f*cfactor}
.ends bench_qload

* alternating data, changing in the middle of precharge
Vsp srcsp 0 pulse({vcm-small/2} {vcm+small/2} {t0-tper/4} 10p 10p {tper-10p} {2*tper})
Vsn srcsn 0 pulse({vcm+small/2} {vcm-small/2} {t0-tper/4} 10p 10p {tper-10p} {2*tper})
Rsp srcsp inps {rsrc}
Rsn srcsn inns {rsrc}
Xsmall inps inns clks qs vdds 0 sampler
Xloads qs vddb 0 bench_qload

Vlp srclp 0 pulse({vcm-large/2} {vcm+large/2} {t0-tper/4} 10p 10p {tper-10p} {2*tper})
Vln srcln 0 pulse({vcm+large/2} {vcm-large/2} {t0-tper/4} 10p 10p {tper-10p} {2*tper})
Rlp srclp inpl {rsrc}
Rln srcln innl {rsrc}
Xlarge inpl innl clkl ql vddl 0 sampler
Xloadl ql vddb 0 bench_qload

* steady input for kickback
Vkp srckp 0 {vcm+small/2}
Vkn srckn 0 {vcm-small/2}
Rkp srckp inpk {rsrc}
Rkn srckn innk {rsrc}
Xkick inpk innk clkk qk vddk 0 sampler
Xloadk qk vddb 0 bench_qload

.tran 1p {t0+8*tper}

* regeneration and clock to q, worse of both q edges
.meas tran regen_rise trig v(clks) val={vdd/2} rise=1 td={t0+4*tper-20p} targ v(qs) val={vdd/2} rise=1 td={t0+4*tper}
.meas tran regen_fall trig v(clks) val={vdd/2} rise=1 td={t0+5*tper-20p} targ v(qs) val={vdd/2} fall=1 td={t0+5*tper}
.meas tran ckq_rise trig v(clkl) val={vdd/2} rise=1 td={t0+4*tper-20p} targ v(ql) val={vdd/2} rise=1 td={t0+4*tper}
.meas tran ckq_fall trig v(clkl) val={vdd/2} rise=1 td={t0+5*tper-20p} targ v(ql) val={vdd/2} fall=1 td={t0+5*tper}
.meas tran sampler_regen_10mv_ps param='max(regen_rise,regen_fall)/1p'
.meas tran sampler_ckq_ps param='max(ckq_rise,ckq_fall)/1p'

* power over four clock periods of alternating data
.meas tran ilarge avg i(Vlarge) from={t0+4*tper-20p} to={t0+8*tper-20p}
.meas tran sampler_power_mw param='-ilarge*vdd/1m'

* polarity, q read just before each next clock edge
.meas tran q1 find v(qs) at={t0+2*tper-30p}
.meas tran q2 find v(qs) at={t0+3*tper-30p}
.meas tran q3 find v(qs) at={t0+4*tper-30p}
.meas tran q4 find v(qs) at={t0+5*tper-30p}
.meas tran q5 find v(qs) at={t0+6*tper-30p}
.meas tran q6 find v(qs) at={t0+7*tper-30p}
.meas tran q7 find v(qs) at={t0+8*tper-30p}
.meas tran sampler_ok param='(q1<0.1*vdd)*(q2>0.9*vdd)*(q3<0.1*vdd)*(q4>0.9*vdd)*(q5<0.1*vdd)*(q6>0.9*vdd)*(q7<0.1*vdd)'

* differential kickback on the source impedance
.meas tran kick_max max par('v(inpk)-v(innk)') from={t0+4*tper-20p} to={t0+6*tper-20p}
.meas tran kick_min min par('v(inpk)-v(innk)') from={t0+4*tper-20p} to={t0+6*tper-20p}
.meas tran sampler_kickback_mv param='(kick_max-kick_min)/1m'

.end
