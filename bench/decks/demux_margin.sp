demux bit order, power and setup and hold margins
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

* ring phases, with clk3 late and clk1 early around bank edges 7 to 10 to move the retimed bits
* against the banks
Vck0 cksrc0 0 pulse(0 {vdd} {t0+0*ui} {tr} {tr} {tper/2-tr} {tper})
Rck0 cksrc0 clk0 {rclk}
Vck1 cksrc1 0 pwl(0 0
+ {t0+1*ui} 0 {t0+1*ui+tr} {vdd} {t0+3*ui} {vdd} {t0+3*ui+tr} 0
+ {t0+5*ui} 0 {t0+5*ui+tr} {vdd} {t0+7*ui} {vdd} {t0+7*ui+tr} 0
+ {t0+9*ui} 0 {t0+9*ui+tr} {vdd} {t0+11*ui} {vdd} {t0+11*ui+tr} 0
+ {t0+13*ui} 0 {t0+13*ui+tr} {vdd} {t0+15*ui} {vdd} {t0+15*ui+tr} 0
+ {t0+17*ui} 0 {t0+17*ui+tr} {vdd} {t0+19*ui} {vdd} {t0+19*ui+tr} 0
+ {t0+21*ui} 0 {t0+21*ui+tr} {vdd} {t0+23*ui} {vdd} {t0+23*ui+tr} 0
+ {t0+25*ui} 0 {t0+25*ui+tr} {vdd} {t0+27*ui} {vdd} {t0+27*ui+tr} 0
+ {t0+28.7*ui} 0 {t0+28.7*ui+tr} {vdd} {t0+30.7*ui} {vdd} {t0+30.7*ui+tr} 0
+ {t0+32.7*ui} 0 {t0+32.7*ui+tr} {vdd} {t0+34.7*ui} {vdd} {t0+34.7*ui+tr} 0
+ {t0+36.2*ui} 0 {t0+36.2*ui+tr} {vdd} {t0+38.2*ui} {vdd} {t0+38.2*ui+tr} 0
+ {t0+40.2*ui} 0 {t0+40.2*ui+tr} {vdd} {t0+42.2*ui} {vdd} {t0+42.2*ui+tr} 0
+ {t0+45*ui} 0 {t0+45*ui+tr} {vdd} {t0+47*ui} {vdd} {t0+47*ui+tr} 0
+ {t0+49*ui} 0 {t0+49*ui+tr} {vdd} {t0+51*ui} {vdd} {t0+51*ui+tr} 0
+ {t0+53*ui} 0 {t0+53*ui+tr} {vdd} {t0+55*ui} {vdd} {t0+55*ui+tr} 0
+ )
Rck1 cksrc1 clk1 {rclk}
Vck2 cksrc2 0 pulse(0 {vdd} {t0+2*ui} {tr} {tr} {tper/2-tr} {tper})
Rck2 cksrc2 clk2 {rclk}
Vck3 cksrc3 0 pwl(0 0
+ {t0+3*ui} 0 {t0+3*ui+tr} {vdd} {t0+5*ui} {vdd} {t0+5*ui+tr} 0
+ {t0+7*ui} 0 {t0+7*ui+tr} {vdd} {t0+9*ui} {vdd} {t0+9*ui+tr} 0
+ {t0+11*ui} 0 {t0+11*ui+tr} {vdd} {t0+13*ui} {vdd} {t0+13*ui+tr} 0
+ {t0+15*ui} 0 {t0+15*ui+tr} {vdd} {t0+17*ui} {vdd} {t0+17*ui+tr} 0
+ {t0+19*ui} 0 {t0+19*ui+tr} {vdd} {t0+21*ui} {vdd} {t0+21*ui+tr} 0
+ {t0+23*ui} 0 {t0+23*ui+tr} {vdd} {t0+25*ui} {vdd} {t0+25*ui+tr} 0
+ {t0+27.3*ui} 0 {t0+27.3*ui+tr} {vdd} {t0+29.3*ui} {vdd} {t0+29.3*ui+tr} 0
+ {t0+31.3*ui} 0 {t0+31.3*ui+tr} {vdd} {t0+33.3*ui} {vdd} {t0+33.3*ui+tr} 0
+ {t0+35.8*ui} 0 {t0+35.8*ui+tr} {vdd} {t0+37.8*ui} {vdd} {t0+37.8*ui+tr} 0
+ {t0+39.8*ui} 0 {t0+39.8*ui+tr} {vdd} {t0+41.8*ui} {vdd} {t0+41.8*ui+tr} 0
+ {t0+43*ui} 0 {t0+43*ui+tr} {vdd} {t0+45*ui} {vdd} {t0+45*ui+tr} 0
+ {t0+47*ui} 0 {t0+47*ui+tr} {vdd} {t0+49*ui} {vdd} {t0+49*ui+tr} 0
+ {t0+51*ui} 0 {t0+51*ui+tr} {vdd} {t0+53*ui} {vdd} {t0+53*ui+tr} 0
+ {t0+55*ui} 0 {t0+55*ui+tr} {vdd} {t0+57*ui} {vdd} {t0+57*ui+tr} 0
+ )
Rck3 cksrc3 clk3 {rclk}

* divider clock, 3 ps behind clk0
Vckd cksrcd 0 pulse(0 {vdd} {t0+3p} {tr} {tr} {tper/2-tr} {tper})
Rckd cksrcd clkdiv {rclk}

* sampler outputs tq after their phase, toggling from cycle 7 on with edges moved early then late
* against their retiming edge
Vq0 qsrc0 0 pwl(0 0
+ {t0+0*ui+tq} 0 {t0+0*ui+tq+tr} {vdd}
+ {t0+12*ui+tq} {vdd} {t0+12*ui+tq+tr} 0
+ {t0+24*ui+tq} 0 {t0+24*ui+tq+tr} {vdd}
+ {t0+27.7*ui+tq} {vdd} {t0+27.7*ui+tq+tr} 0
+ {t0+30.4*ui+tq} 0 {t0+30.4*ui+tq+tr} {vdd}
+ {t0+36.3*ui+tq} {vdd} {t0+36.3*ui+tq+tr} 0
+ {t0+41.45*ui+tq} 0 {t0+41.45*ui+tq+tr} {vdd}
+ {t0+44*ui+tq} {vdd} {t0+44*ui+tq+tr} 0
+ {t0+48*ui+tq} 0 {t0+48*ui+tq+tr} {vdd}
+ )
Rq0 qsrc0 q0 {rq}
Vq1 qsrc1 0 pwl(0 0
+ {t0+21*ui+tq} 0 {t0+21*ui+tq+tr} {vdd}
+ {t0+25.3*ui+tq} {vdd} {t0+25.3*ui+tq+tr} 0
+ {t0+29*ui+tq} 0 {t0+29*ui+tq+tr} {vdd}
+ {t0+31.7*ui+tq} {vdd} {t0+31.7*ui+tq+tr} 0
+ {t0+38.1*ui+tq} 0 {t0+38.1*ui+tq+tr} {vdd}
+ {t0+42.45*ui+tq} {vdd} {t0+42.45*ui+tq+tr} 0
+ {t0+45*ui+tq} 0 {t0+45*ui+tq+tr} {vdd}
+ {t0+49*ui+tq} {vdd} {t0+49*ui+tq+tr} 0
+ )
Rq1 qsrc1 q1 {rq}
Vq2 qsrc2 0 pwl(0 {vdd}
+ {t0+6*ui+tq} {vdd} {t0+6*ui+tq+tr} 0
+ {t0+10*ui+tq} 0 {t0+10*ui+tq+tr} {vdd}
+ {t0+22*ui+tq} {vdd} {t0+22*ui+tq+tr} 0
+ {t0+25.7*ui+tq} 0 {t0+25.7*ui+tq+tr} {vdd}
+ {t0+29.4*ui+tq} {vdd} {t0+29.4*ui+tq+tr} 0
+ {t0+32.7*ui+tq} 0 {t0+32.7*ui+tq+tr} {vdd}
+ {t0+37.5*ui+tq} {vdd} {t0+37.5*ui+tq+tr} 0
+ {t0+44.2*ui+tq} 0 {t0+44.2*ui+tq+tr} {vdd}
+ {t0+46*ui+tq} {vdd} {t0+46*ui+tq+tr} 0
+ {t0+50*ui+tq} 0 {t0+50*ui+tq+tr} {vdd}
+ )
Rq2 qsrc2 q2 {rq}
Vq3 qsrc3 0 pwl(0 0
+ {t0+7*ui+tq} 0 {t0+7*ui+tq+tr} {vdd}
+ {t0+19*ui+tq} {vdd} {t0+19*ui+tq+tr} 0
+ {t0+23*ui+tq} 0 {t0+23*ui+tq+tr} {vdd}
+ {t0+26.7*ui+tq} {vdd} {t0+26.7*ui+tq+tr} 0
+ {t0+30.4*ui+tq} 0 {t0+30.4*ui+tq+tr} {vdd}
+ {t0+33.1*ui+tq} {vdd} {t0+33.1*ui+tq+tr} 0
+ {t0+38.5*ui+tq} 0 {t0+38.5*ui+tq+tr} {vdd}
+ {t0+44.45*ui+tq} {vdd} {t0+44.45*ui+tq+tr} 0
+ {t0+47*ui+tq} 0 {t0+47*ui+tq+tr} {vdd}
+ {t0+51*ui+tq} {vdd} {t0+51*ui+tq+tr} 0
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

.tran 1p {t0+46.5*ui}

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

* retimed bits read 1 UI after their retiming edge, a margin is the largest shift passed with all smaller ones
.meas tran hold0r2 find v(xdut.r2) at={t0+29.7*ui}
.meas tran pass_retime3_hold0 param='(hold0r2>vdd/2)'
.meas tran hold1r2 find v(xdut.r2) at={t0+33.7*ui}
.meas tran pass_retime3_hold1 param='(hold1r2<vdd/2)'
.meas tran demux_retime3_hold_ui param='0.3*pass_retime3_hold0+0.7*pass_retime3_hold0*pass_retime3_hold1'
.meas tran hold0r0 find v(xdut.r0) at={t0+27*ui}
.meas tran hold0r1 find v(xdut.r1) at={t0+28.3*ui}
.meas tran hold0r3 find v(xdut.r3) at={t0+29.7*ui}
.meas tran pass_retime2_hold0 param='(hold0r0>vdd/2)*(hold0r1<vdd/2)*(hold0r3<vdd/2)'
.meas tran hold1r0 find v(xdut.r0) at={t0+31*ui}
.meas tran hold1r1 find v(xdut.r1) at={t0+32.3*ui}
.meas tran hold1r3 find v(xdut.r3) at={t0+33.7*ui}
.meas tran pass_retime2_hold1 param='(hold1r0<vdd/2)*(hold1r1>vdd/2)*(hold1r3>vdd/2)'
.meas tran demux_retime2_hold_ui param='0.3*pass_retime2_hold0+1.3*pass_retime2_hold0*pass_retime2_hold1'
.meas tran setup0r2 find v(xdut.r2) at={t0+41.2*ui}
.meas tran pass_retime3_setup0 param='(setup0r2<vdd/2)'
.meas tran setup1r2 find v(xdut.r2) at={t0+46*ui}
.meas tran pass_retime3_setup1 param='(setup1r2>vdd/2)'
.meas tran demux_retime3_setup_ui param='0.3*pass_retime3_setup0+1.9*pass_retime3_setup0*pass_retime3_setup1'
.meas tran setup0r0 find v(xdut.r0) at={t0+39*ui}
.meas tran setup0r1 find v(xdut.r1) at={t0+40.8*ui}
.meas tran setup0r3 find v(xdut.r3) at={t0+41.2*ui}
.meas tran pass_retime2_setup0 param='(setup0r0<vdd/2)*(setup0r1>vdd/2)*(setup0r3>vdd/2)'
.meas tran setup1r0 find v(xdut.r0) at={t0+43*ui}
.meas tran setup1r1 find v(xdut.r1) at={t0+44*ui}
.meas tran setup1r3 find v(xdut.r3) at={t0+46*ui}
.meas tran pass_retime2_setup1 param='(setup1r0>vdd/2)*(setup1r1<vdd/2)*(setup1r3<vdd/2)'
.meas tran demux_retime2_setup_ui param='0.3*pass_retime2_setup0+1.15*pass_retime2_setup0*pass_retime2_setup1'

* bank captures against the retimed bits, r1 read after its moved edge and the others before theirs
.meas tran ref0b0 find v(xdut.r2) at={t0+27.5*ui}
.meas tran got0b0 find v(rxd0) at={t0+36.5*ui}
.meas tran ref0b1 find v(xdut.r3) at={t0+27.5*ui}
.meas tran got0b1 find v(rxd1) at={t0+36.5*ui}
.meas tran ref0b2 find v(xdut.r0) at={t0+27.5*ui}
.meas tran got0b2 find v(rxd2) at={t0+36.5*ui}
.meas tran ref0b3 find v(xdut.r1) at={t0+29.5*ui}
.meas tran got0b3 find v(rxd3) at={t0+36.5*ui}
.meas tran pass_bank0 param='((got0b0>vdd/2)==(ref0b0>vdd/2))*((got0b1>vdd/2)==(ref0b1>vdd/2))*((got0b2>vdd/2)==(ref0b2>vdd/2))*((got0b3>vdd/2)==(ref0b3>vdd/2))'
.meas tran ref1b0 find v(xdut.r2) at={t0+31.5*ui}
.meas tran got1b0 find v(rxd4) at={t0+36.5*ui}
.meas tran ref1b1 find v(xdut.r3) at={t0+31.5*ui}
.meas tran got1b1 find v(rxd5) at={t0+36.5*ui}
.meas tran ref1b2 find v(xdut.r0) at={t0+31.5*ui}
.meas tran got1b2 find v(rxd6) at={t0+36.5*ui}
.meas tran ref1b3 find v(xdut.r1) at={t0+33.5*ui}
.meas tran got1b3 find v(rxd7) at={t0+36.5*ui}
.meas tran pass_bank1 param='((got1b0>vdd/2)==(ref1b0>vdd/2))*((got1b1>vdd/2)==(ref1b1>vdd/2))*((got1b2>vdd/2)==(ref1b2>vdd/2))*((got1b3>vdd/2)==(ref1b3>vdd/2))'
.meas tran ref2b0 find v(xdut.r2) at={t0+35.5*ui}
.meas tran got2b0 find v(rxd0) at={t0+44.5*ui}
.meas tran ref2b1 find v(xdut.r3) at={t0+35.5*ui}
.meas tran got2b1 find v(rxd1) at={t0+44.5*ui}
.meas tran ref2b2 find v(xdut.r0) at={t0+35.5*ui}
.meas tran got2b2 find v(rxd2) at={t0+44.5*ui}
.meas tran ref2b3 find v(xdut.r1) at={t0+37.5*ui}
.meas tran got2b3 find v(rxd3) at={t0+44.5*ui}
.meas tran pass_bank2 param='((got2b0>vdd/2)==(ref2b0>vdd/2))*((got2b1>vdd/2)==(ref2b1>vdd/2))*((got2b2>vdd/2)==(ref2b2>vdd/2))*((got2b3>vdd/2)==(ref2b3>vdd/2))'
.meas tran ref3b0 find v(xdut.r2) at={t0+39.5*ui}
.meas tran got3b0 find v(rxd4) at={t0+44.5*ui}
.meas tran ref3b1 find v(xdut.r3) at={t0+39.5*ui}
.meas tran got3b1 find v(rxd5) at={t0+44.5*ui}
.meas tran ref3b2 find v(xdut.r0) at={t0+39.5*ui}
.meas tran got3b2 find v(rxd6) at={t0+44.5*ui}
.meas tran ref3b3 find v(xdut.r1) at={t0+41.5*ui}
.meas tran got3b3 find v(rxd7) at={t0+44.5*ui}
.meas tran pass_bank3 param='((got3b0>vdd/2)==(ref3b0>vdd/2))*((got3b1>vdd/2)==(ref3b1>vdd/2))*((got3b2>vdd/2)==(ref3b2>vdd/2))*((got3b3>vdd/2)==(ref3b3>vdd/2))'
.meas tran demux_bank_ui param='0.3*pass_bank0*pass_bank1+0.5*pass_bank0*pass_bank1*pass_bank2*pass_bank3'

.meas tran demux_setup_margin_ui param='min(min(demux_retime2_setup_ui,demux_retime3_setup_ui),demux_bank_ui)'
.meas tran demux_hold_margin_ui param='min(min(demux_retime2_hold_ui,demux_retime3_hold_ui),demux_bank_ui)'
.end
