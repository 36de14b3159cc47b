demux bit order and power
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

.param ui=71.43p tper={4*ui} t0=50p tq=25p tr=8p rclk={400*rfactor} rq={2k*rfactor}

Vbench vddb 0 {vdd}
Vdemux vddd 0 {vdd}

* controller flip-flop input and clock buffer as loads
.subckt bench_load in vdd vss nfin=1
Np out in vdd vdd pmos_lvt l=20n nfin={nfin}
Nn out in vss vss nmos_lvt l=20n nfin={nfin}
Cw_in in vss {1f*cfactor}
Cw_out out vss {wirecap*cfactor}
.ends bench_load

* ring phases
Vck0 cksrc0 0 pulse(0 {vdd} {t0+0*ui} {tr} {tr} {tper/2-tr} {tper})
Rck0 cksrc0 clk0 {rclk}
Vck1 cksrc1 0 pulse(0 {vdd} {t0+1*ui} {tr} {tr} {tper/2-tr} {tper})
Rck1 cksrc1 clk1 {rclk}
Vck2 cksrc2 0 pulse(0 {vdd} {t0+2*ui} {tr} {tr} {tper/2-tr} {tper})
Rck2 cksrc2 clk2 {rclk}
Vck3 cksrc3 0 pulse(0 {vdd} {t0+3*ui} {tr} {tr} {tper/2-tr} {tper})
Rck3 cksrc3 clk3 {rclk}

* divider clock, 3 ps behind clk0
Vckd cksrcd 0 pulse(0 {vdd} {t0+3p} {tr} {tr} {tper/2-tr} {tper})
Rckd cksrcd clkdiv {rclk}

* sampler outputs tq after their phase
Vq0 qsrc0 0 pwl(0 0
+ {t0+0*ui+tq} 0 {t0+0*ui+tq+tr} {vdd}
+ {t0+12*ui+tq} {vdd} {t0+12*ui+tq+tr} 0
+ {t0+24*ui+tq} 0 {t0+24*ui+tq+tr} {vdd}
+ {t0+28*ui+tq} {vdd} {t0+28*ui+tq+tr} 0
+ )
Rq0 qsrc0 q0 {rq}
Vq1 qsrc1 0 pwl(0 0
+ {t0+21*ui+tq} 0 {t0+21*ui+tq+tr} {vdd}
+ {t0+25*ui+tq} {vdd} {t0+25*ui+tq+tr} 0
+ )
Rq1 qsrc1 q1 {rq}
Vq2 qsrc2 0 pwl(0 {vdd}
+ {t0+6*ui+tq} {vdd} {t0+6*ui+tq+tr} 0
+ {t0+10*ui+tq} 0 {t0+10*ui+tq+tr} {vdd}
+ {t0+22*ui+tq} {vdd} {t0+22*ui+tq+tr} 0
+ {t0+26*ui+tq} 0 {t0+26*ui+tq+tr} {vdd}
+ )
Rq2 qsrc2 q2 {rq}
Vq3 qsrc3 0 pwl(0 0
+ {t0+7*ui+tq} 0 {t0+7*ui+tq+tr} {vdd}
+ {t0+19*ui+tq} {vdd} {t0+19*ui+tq+tr} 0
+ {t0+23*ui+tq} 0 {t0+23*ui+tq+tr} {vdd}
+ {t0+27*ui+tq} {vdd} {t0+27*ui+tq+tr} 0
+ )
Rq3 qsrc3 q3 {rq}

Xdut q0 q1 q2 q3 clk0 clk1 clk2 clk3 clkdiv rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 clk_rx vddd 0 demux
Xload0 rxd0 vddb 0 bench_load nfin=1
Xload1 rxd1 vddb 0 bench_load nfin=1
Xload2 rxd2 vddb 0 bench_load nfin=1
Xload3 rxd3 vddb 0 bench_load nfin=1
Xload4 rxd4 vddb 0 bench_load nfin=1
Xload5 rxd5 vddb 0 bench_load nfin=1
Xload6 rxd6 vddb 0 bench_load nfin=1
Xload7 rxd7 vddb 0 bench_load nfin=1
Xloadclk clk_rx vddb 0 bench_load nfin=4

* divider start state, clk_rx rises on the first clkdiv edge
.ic v(xdut.xdiv.s1)={vdd}


.tran 1p {t0+29*ui}

* bit order, words read half way between clk_rx rising edges
.meas tran word1bit0 find v(rxd0) at={t0+12.5*ui}
.meas tran word1bit1 find v(rxd1) at={t0+12.5*ui}
.meas tran word1bit2 find v(rxd2) at={t0+12.5*ui}
.meas tran word1bit3 find v(rxd3) at={t0+12.5*ui}
.meas tran word1bit4 find v(rxd4) at={t0+12.5*ui}
.meas tran word1bit5 find v(rxd5) at={t0+12.5*ui}
.meas tran word1bit6 find v(rxd6) at={t0+12.5*ui}
.meas tran word1bit7 find v(rxd7) at={t0+12.5*ui}
.meas tran word2bit0 find v(rxd0) at={t0+20.5*ui}
.meas tran word2bit1 find v(rxd1) at={t0+20.5*ui}
.meas tran word2bit2 find v(rxd2) at={t0+20.5*ui}
.meas tran word2bit3 find v(rxd3) at={t0+20.5*ui}
.meas tran word2bit4 find v(rxd4) at={t0+20.5*ui}
.meas tran word2bit5 find v(rxd5) at={t0+20.5*ui}
.meas tran word2bit6 find v(rxd6) at={t0+20.5*ui}
.meas tran word2bit7 find v(rxd7) at={t0+20.5*ui}
.meas tran word3bit0 find v(rxd0) at={t0+28.5*ui}
.meas tran word3bit1 find v(rxd1) at={t0+28.5*ui}
.meas tran word3bit2 find v(rxd2) at={t0+28.5*ui}
.meas tran word3bit3 find v(rxd3) at={t0+28.5*ui}
.meas tran word3bit4 find v(rxd4) at={t0+28.5*ui}
.meas tran word3bit5 find v(rxd5) at={t0+28.5*ui}
.meas tran word3bit6 find v(rxd6) at={t0+28.5*ui}
.meas tran word3bit7 find v(rxd7) at={t0+28.5*ui}
.meas tran demux_ok param='(word1bit0>vdd/2)*(word1bit1<vdd/2)*(word1bit2>vdd/2)*(word1bit3<vdd/2)*(word1bit4>vdd/2)*(word1bit5<vdd/2)*(word1bit6>vdd/2)*(word1bit7<vdd/2)*(word2bit0<vdd/2)*(word2bit1>vdd/2)*(word2bit2>vdd/2)*(word2bit3<vdd/2)*(word2bit4>vdd/2)*(word2bit5>vdd/2)*(word2bit6<vdd/2)*(word2bit7<vdd/2)*(word3bit0>vdd/2)*(word3bit1>vdd/2)*(word3bit2<vdd/2)*(word3bit3<vdd/2)*(word3bit4>vdd/2)*(word3bit5<vdd/2)*(word3bit6<vdd/2)*(word3bit7>vdd/2)'

* power over three clk_rx periods
.meas tran idemux avg i(Vdemux) from={t0+4*ui} to={t0+28*ui}
.meas tran demux_power_mw param='-idemux*vdd/1m'

.end
