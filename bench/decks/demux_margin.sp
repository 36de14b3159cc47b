demux bit order, power and setup and hold margins
.include header.spice
.include cells.spice

.param ui=71.43p tper={4*ui} t0=100p tq=25p tr=8p rclk={400*rfactor} rq={2k*rfactor}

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

* divider clock 3 ps behind clk0, edges 7 to 14 moved late then early in pairs to test both banks
Vckd cksrcd 0 pwl(0 0 {t0+0*ui+3p} 0 {t0+0*ui+3p+tr} {vdd} {t0+2*ui+3p} {vdd} {t0+2*ui+3p+tr} 0 {t0+4*ui+3p} 0 {t0+4*ui+3p+tr} {vdd} {t0+6*ui+3p} {vdd} {t0+6*ui+3p+tr} 0 {t0+8*ui+3p} 0 {t0+8*ui+3p+tr} {vdd} {t0+10*ui+3p} {vdd} {t0+10*ui+3p+tr} 0 {t0+12*ui+3p} 0 {t0+12*ui+3p+tr} {vdd} {t0+14*ui+3p} {vdd} {t0+14*ui+3p+tr} 0 {t0+16*ui+3p} 0 {t0+16*ui+3p+tr} {vdd} {t0+18*ui+3p} {vdd} {t0+18*ui+3p+tr} 0 {t0+20*ui+3p} 0 {t0+20*ui+3p+tr} {vdd} {t0+22*ui+3p} {vdd} {t0+22*ui+3p+tr} 0 {t0+24*ui+3p} 0 {t0+24*ui+3p+tr} {vdd} {t0+26*ui+3p} {vdd} {t0+26*ui+3p+tr} 0 {t0+28.3*ui+3p} 0 {t0+28.3*ui+3p+tr} {vdd} {t0+30.3*ui+3p} {vdd} {t0+30.3*ui+3p+tr} 0 {t0+32.3*ui+3p} 0 {t0+32.3*ui+3p+tr} {vdd} {t0+34.3*ui+3p} {vdd} {t0+34.3*ui+3p+tr} 0 {t0+35.7*ui+3p} 0 {t0+35.7*ui+3p+tr} {vdd} {t0+37.7*ui+3p} {vdd} {t0+37.7*ui+3p+tr} 0 {t0+39.7*ui+3p} 0 {t0+39.7*ui+3p+tr} {vdd} {t0+41.7*ui+3p} {vdd} {t0+41.7*ui+3p+tr} 0 {t0+44.8*ui+3p} 0 {t0+44.8*ui+3p+tr} {vdd} {t0+46.8*ui+3p} {vdd} {t0+46.8*ui+3p+tr} 0 {t0+48.8*ui+3p} 0 {t0+48.8*ui+3p+tr} {vdd} {t0+50.2*ui+3p} {vdd} {t0+50.2*ui+3p+tr} 0 {t0+51.2*ui+3p} 0 {t0+51.2*ui+3p+tr} {vdd} {t0+53.2*ui+3p} {vdd} {t0+53.2*ui+3p+tr} 0 {t0+55.2*ui+3p} 0 {t0+55.2*ui+3p+tr} {vdd} {t0+57.2*ui+3p} {vdd} {t0+57.2*ui+3p+tr} 0 {t0+60*ui+3p} 0 {t0+60*ui+3p+tr} {vdd} {t0+62*ui+3p} {vdd} {t0+62*ui+3p+tr} 0 {t0+64*ui+3p} 0 {t0+64*ui+3p+tr} {vdd} {t0+66*ui+3p} {vdd} {t0+66*ui+3p+tr} 0)
Rckd cksrcd clkdiv {rclk}

* sampler outputs tq after their phase, toggling from cycle 7 on with edges moved early then late
Vq0 qsrc0 0 pwl(0 {0*vdd} {t0+0*ui+tq} {0*vdd} {t0+0*ui+tq+tr} {1*vdd} {t0+12*ui+tq} {1*vdd} {t0+12*ui+tq+tr} {0*vdd} {t0+24*ui+tq} {0*vdd} {t0+24*ui+tq+tr} {1*vdd} {t0+27.7*ui+tq} {1*vdd} {t0+27.7*ui+tq+tr} {0*vdd} {t0+30.4*ui+tq} {0*vdd} {t0+30.4*ui+tq+tr} {1*vdd} {t0+34*ui+tq} {1*vdd} {t0+34*ui+tq+tr} {0*vdd} {t0+37.6*ui+tq} {0*vdd} {t0+37.6*ui+tq+tr} {1*vdd} {t0+44.3*ui+tq} {1*vdd} {t0+44.3*ui+tq+tr} {0*vdd} {t0+49.45*ui+tq} {0*vdd} {t0+49.45*ui+tq+tr} {1*vdd} {t0+53.6*ui+tq} {1*vdd} {t0+53.6*ui+tq+tr} {0*vdd} {t0+57.75*ui+tq} {0*vdd} {t0+57.75*ui+tq+tr} {1*vdd} {t0+60*ui+tq} {1*vdd} {t0+60*ui+tq+tr} {0*vdd} {t0+64*ui+tq} {0*vdd} {t0+64*ui+tq+tr} {1*vdd})
Rq0 qsrc0 q0 {rq}
Vq1 qsrc1 0 pwl(0 {0*vdd} {t0+21*ui+tq} {0*vdd} {t0+21*ui+tq+tr} {1*vdd} {t0+25*ui+tq} {1*vdd} {t0+25*ui+tq+tr} {0*vdd} {t0+28.7*ui+tq} {0*vdd} {t0+28.7*ui+tq+tr} {1*vdd} {t0+31.4*ui+tq} {1*vdd} {t0+31.4*ui+tq+tr} {0*vdd} {t0+35*ui+tq} {0*vdd} {t0+35*ui+tq+tr} {1*vdd} {t0+38.6*ui+tq} {1*vdd} {t0+38.6*ui+tq+tr} {0*vdd} {t0+45.3*ui+tq} {0*vdd} {t0+45.3*ui+tq+tr} {1*vdd} {t0+50.45*ui+tq} {1*vdd} {t0+50.45*ui+tq+tr} {0*vdd} {t0+54.6*ui+tq} {0*vdd} {t0+54.6*ui+tq+tr} {1*vdd} {t0+58.75*ui+tq} {1*vdd} {t0+58.75*ui+tq+tr} {0*vdd} {t0+61*ui+tq} {0*vdd} {t0+61*ui+tq+tr} {1*vdd} {t0+65*ui+tq} {1*vdd} {t0+65*ui+tq+tr} {0*vdd})
Rq1 qsrc1 q1 {rq}
Vq2 qsrc2 0 pwl(0 {1*vdd} {t0+6*ui+tq} {1*vdd} {t0+6*ui+tq+tr} {0*vdd} {t0+10*ui+tq} {0*vdd} {t0+10*ui+tq+tr} {1*vdd} {t0+22*ui+tq} {1*vdd} {t0+22*ui+tq+tr} {0*vdd} {t0+26*ui+tq} {0*vdd} {t0+26*ui+tq+tr} {1*vdd} {t0+29.7*ui+tq} {1*vdd} {t0+29.7*ui+tq+tr} {0*vdd} {t0+33*ui+tq} {0*vdd} {t0+33*ui+tq+tr} {1*vdd} {t0+36.8*ui+tq} {1*vdd} {t0+36.8*ui+tq+tr} {0*vdd} {t0+40.65*ui+tq} {0*vdd} {t0+40.65*ui+tq+tr} {1*vdd} {t0+46.3*ui+tq} {1*vdd} {t0+46.3*ui+tq+tr} {0*vdd} {t0+52.2*ui+tq} {0*vdd} {t0+52.2*ui+tq+tr} {1*vdd} {t0+56.5*ui+tq} {1*vdd} {t0+56.5*ui+tq+tr} {0*vdd} {t0+60.8*ui+tq} {0*vdd} {t0+60.8*ui+tq+tr} {1*vdd} {t0+62*ui+tq} {1*vdd} {t0+62*ui+tq+tr} {0*vdd} {t0+66*ui+tq} {0*vdd} {t0+66*ui+tq+tr} {1*vdd})
Rq2 qsrc2 q2 {rq}
Vq3 qsrc3 0 pwl(0 {0*vdd} {t0+7*ui+tq} {0*vdd} {t0+7*ui+tq+tr} {1*vdd} {t0+19*ui+tq} {1*vdd} {t0+19*ui+tq+tr} {0*vdd} {t0+23*ui+tq} {0*vdd} {t0+23*ui+tq+tr} {1*vdd} {t0+27*ui+tq} {1*vdd} {t0+27*ui+tq+tr} {0*vdd} {t0+30.7*ui+tq} {0*vdd} {t0+30.7*ui+tq+tr} {1*vdd} {t0+33.4*ui+tq} {1*vdd} {t0+33.4*ui+tq+tr} {0*vdd} {t0+37*ui+tq} {0*vdd} {t0+37*ui+tq+tr} {1*vdd} {t0+40.6*ui+tq} {1*vdd} {t0+40.6*ui+tq+tr} {0*vdd} {t0+47.3*ui+tq} {0*vdd} {t0+47.3*ui+tq+tr} {1*vdd} {t0+52.45*ui+tq} {1*vdd} {t0+52.45*ui+tq+tr} {0*vdd} {t0+56.6*ui+tq} {0*vdd} {t0+56.6*ui+tq+tr} {1*vdd} {t0+60.75*ui+tq} {1*vdd} {t0+60.75*ui+tq+tr} {0*vdd} {t0+63*ui+tq} {0*vdd} {t0+63*ui+tq+tr} {1*vdd} {t0+67*ui+tq} {1*vdd} {t0+67*ui+tq+tr} {0*vdd})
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

* gmin stepping wanders for thousands of iterations on the floating dynamic nodes, source stepping does not
.option gminsteps=0

* divider start state, clk_rx rises on the first clkdiv edge
.ic v(xdut.xdiv.s1)={vdd}

.tran 1p {t0+62.5*ui}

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
.meas tran hold0r2 find v(xdut.r2) at={t0+30*ui}
.meas tran pass_retime3_hold0 param='(hold0r2>vdd/2)'
.meas tran hold1r2 find v(xdut.r2) at={t0+34*ui}
.meas tran pass_retime3_hold1 param='(hold1r2<vdd/2)'
.meas tran hold2r2 find v(xdut.r2) at={t0+38*ui}
.meas tran pass_retime3_hold2 param='(hold2r2>vdd/2)'
.meas tran hold3r2 find v(xdut.r2) at={t0+42*ui}
.meas tran pass_retime3_hold3 param='(hold3r2<vdd/2)'
.meas tran demux_retime3_hold_ui param='0.3*pass_retime3_hold0+0.7*pass_retime3_hold0*pass_retime3_hold1+0.2*pass_retime3_hold0*pass_retime3_hold1*pass_retime3_hold2+0.15*pass_retime3_hold0*pass_retime3_hold1*pass_retime3_hold2*pass_retime3_hold3'
.meas tran hold0r0 find v(xdut.r0) at={t0+27*ui}
.meas tran hold0r1 find v(xdut.r1) at={t0+28*ui}
.meas tran hold0r3 find v(xdut.r3) at={t0+30*ui}
.meas tran pass_retime2_hold0 param='(hold0r0>vdd/2)*(hold0r1<vdd/2)*(hold0r3<vdd/2)'
.meas tran hold1r0 find v(xdut.r0) at={t0+31*ui}
.meas tran hold1r1 find v(xdut.r1) at={t0+32*ui}
.meas tran hold1r3 find v(xdut.r3) at={t0+34*ui}
.meas tran pass_retime2_hold1 param='(hold1r0<vdd/2)*(hold1r1>vdd/2)*(hold1r3>vdd/2)'
.meas tran hold2r0 find v(xdut.r0) at={t0+35*ui}
.meas tran hold2r1 find v(xdut.r1) at={t0+36*ui}
.meas tran hold2r3 find v(xdut.r3) at={t0+38*ui}
.meas tran pass_retime2_hold2 param='(hold2r0>vdd/2)*(hold2r1<vdd/2)*(hold2r3<vdd/2)'
.meas tran hold3r0 find v(xdut.r0) at={t0+39*ui}
.meas tran hold3r1 find v(xdut.r1) at={t0+40*ui}
.meas tran hold3r3 find v(xdut.r3) at={t0+42*ui}
.meas tran pass_retime2_hold3 param='(hold3r0<vdd/2)*(hold3r1>vdd/2)*(hold3r3>vdd/2)'
.meas tran demux_retime2_hold_ui param='0.3*pass_retime2_hold0+1.3*pass_retime2_hold0*pass_retime2_hold1+0.4*pass_retime2_hold0*pass_retime2_hold1*pass_retime2_hold2+0.4*pass_retime2_hold0*pass_retime2_hold1*pass_retime2_hold2*pass_retime2_hold3'
.meas tran setup0r2 find v(xdut.r2) at={t0+50*ui}
.meas tran pass_retime3_setup0 param='(setup0r2<vdd/2)'
.meas tran setup1r2 find v(xdut.r2) at={t0+54*ui}
.meas tran pass_retime3_setup1 param='(setup1r2>vdd/2)'
.meas tran setup2r2 find v(xdut.r2) at={t0+58*ui}
.meas tran pass_retime3_setup2 param='(setup2r2<vdd/2)'
.meas tran setup3r2 find v(xdut.r2) at={t0+62*ui}
.meas tran pass_retime3_setup3 param='(setup3r2>vdd/2)'
.meas tran demux_retime3_setup_ui param='0.3*pass_retime3_setup0+1.9*pass_retime3_setup0*pass_retime3_setup1+0.3*pass_retime3_setup0*pass_retime3_setup1*pass_retime3_setup2+0.3*pass_retime3_setup0*pass_retime3_setup1*pass_retime3_setup2*pass_retime3_setup3'
.meas tran setup0r0 find v(xdut.r0) at={t0+47*ui}
.meas tran setup0r1 find v(xdut.r1) at={t0+48*ui}
.meas tran setup0r3 find v(xdut.r3) at={t0+50*ui}
.meas tran pass_retime2_setup0 param='(setup0r0<vdd/2)*(setup0r1>vdd/2)*(setup0r3>vdd/2)'
.meas tran setup1r0 find v(xdut.r0) at={t0+51*ui}
.meas tran setup1r1 find v(xdut.r1) at={t0+52*ui}
.meas tran setup1r3 find v(xdut.r3) at={t0+54*ui}
.meas tran pass_retime2_setup1 param='(setup1r0>vdd/2)*(setup1r1<vdd/2)*(setup1r3<vdd/2)'
.meas tran setup2r0 find v(xdut.r0) at={t0+55*ui}
.meas tran setup2r1 find v(xdut.r1) at={t0+56*ui}
.meas tran setup2r3 find v(xdut.r3) at={t0+58*ui}
.meas tran pass_retime2_setup2 param='(setup2r0<vdd/2)*(setup2r1>vdd/2)*(setup2r3>vdd/2)'
.meas tran setup3r0 find v(xdut.r0) at={t0+59*ui}
.meas tran setup3r1 find v(xdut.r1) at={t0+60*ui}
.meas tran setup3r3 find v(xdut.r3) at={t0+62*ui}
.meas tran pass_retime2_setup3 param='(setup3r0>vdd/2)*(setup3r1<vdd/2)*(setup3r3<vdd/2)'
.meas tran demux_retime2_setup_ui param='0.3*pass_retime2_setup0+1.15*pass_retime2_setup0*pass_retime2_setup1+0.15*pass_retime2_setup0*pass_retime2_setup1*pass_retime2_setup2+0.15*pass_retime2_setup0*pass_retime2_setup1*pass_retime2_setup2*pass_retime2_setup3'

* bank captures against the retimed bits where they settle, half way between bank edges
.meas tran ref0a0 find v(xdut.r2) at={t0+28.3*ui}
.meas tran ref0b0 find v(xdut.r2) at={t0+32.3*ui}
.meas tran got0a0 find v(rxd0) at={t0+36.5*ui}
.meas tran got0b0 find v(rxd4) at={t0+36.5*ui}
.meas tran ref0a1 find v(xdut.r3) at={t0+28.3*ui}
.meas tran ref0b1 find v(xdut.r3) at={t0+32.3*ui}
.meas tran got0a1 find v(rxd1) at={t0+36.5*ui}
.meas tran got0b1 find v(rxd5) at={t0+36.5*ui}
.meas tran ref0a2 find v(xdut.r0) at={t0+28.3*ui}
.meas tran ref0b2 find v(xdut.r0) at={t0+32.3*ui}
.meas tran got0a2 find v(rxd2) at={t0+36.5*ui}
.meas tran got0b2 find v(rxd6) at={t0+36.5*ui}
.meas tran ref0a3 find v(xdut.r1) at={t0+28.3*ui}
.meas tran ref0b3 find v(xdut.r1) at={t0+32.3*ui}
.meas tran got0a3 find v(rxd3) at={t0+36.5*ui}
.meas tran got0b3 find v(rxd7) at={t0+36.5*ui}
.meas tran pass_bank0 param='((got0a0>vdd/2)==(ref0a0>vdd/2))*((got0b0>vdd/2)==(ref0b0>vdd/2))*((got0a1>vdd/2)==(ref0a1>vdd/2))*((got0b1>vdd/2)==(ref0b1>vdd/2))*((got0a2>vdd/2)==(ref0a2>vdd/2))*((got0b2>vdd/2)==(ref0b2>vdd/2))*((got0a3>vdd/2)==(ref0a3>vdd/2))*((got0b3>vdd/2)==(ref0b3>vdd/2))'
.meas tran ref1a0 find v(xdut.r2) at={t0+36.3*ui}
.meas tran ref1b0 find v(xdut.r2) at={t0+40.3*ui}
.meas tran got1a0 find v(rxd0) at={t0+44.5*ui}
.meas tran got1b0 find v(rxd4) at={t0+44.5*ui}
.meas tran ref1a1 find v(xdut.r3) at={t0+36.3*ui}
.meas tran ref1b1 find v(xdut.r3) at={t0+40.3*ui}
.meas tran got1a1 find v(rxd1) at={t0+44.5*ui}
.meas tran got1b1 find v(rxd5) at={t0+44.5*ui}
.meas tran ref1a2 find v(xdut.r0) at={t0+36.3*ui}
.meas tran ref1b2 find v(xdut.r0) at={t0+40.3*ui}
.meas tran got1a2 find v(rxd2) at={t0+44.5*ui}
.meas tran got1b2 find v(rxd6) at={t0+44.5*ui}
.meas tran ref1a3 find v(xdut.r1) at={t0+36.3*ui}
.meas tran ref1b3 find v(xdut.r1) at={t0+40.3*ui}
.meas tran got1a3 find v(rxd3) at={t0+44.5*ui}
.meas tran got1b3 find v(rxd7) at={t0+44.5*ui}
.meas tran pass_bank1 param='((got1a0>vdd/2)==(ref1a0>vdd/2))*((got1b0>vdd/2)==(ref1b0>vdd/2))*((got1a1>vdd/2)==(ref1a1>vdd/2))*((got1b1>vdd/2)==(ref1b1>vdd/2))*((got1a2>vdd/2)==(ref1a2>vdd/2))*((got1b2>vdd/2)==(ref1b2>vdd/2))*((got1a3>vdd/2)==(ref1a3>vdd/2))*((got1b3>vdd/2)==(ref1b3>vdd/2))'
.meas tran ref2a0 find v(xdut.r2) at={t0+44.3*ui}
.meas tran ref2b0 find v(xdut.r2) at={t0+48.3*ui}
.meas tran got2a0 find v(rxd0) at={t0+52.5*ui}
.meas tran got2b0 find v(rxd4) at={t0+52.5*ui}
.meas tran ref2a1 find v(xdut.r3) at={t0+44.3*ui}
.meas tran ref2b1 find v(xdut.r3) at={t0+48.3*ui}
.meas tran got2a1 find v(rxd1) at={t0+52.5*ui}
.meas tran got2b1 find v(rxd5) at={t0+52.5*ui}
.meas tran ref2a2 find v(xdut.r0) at={t0+44.3*ui}
.meas tran ref2b2 find v(xdut.r0) at={t0+48.3*ui}
.meas tran got2a2 find v(rxd2) at={t0+52.5*ui}
.meas tran got2b2 find v(rxd6) at={t0+52.5*ui}
.meas tran ref2a3 find v(xdut.r1) at={t0+44.3*ui}
.meas tran ref2b3 find v(xdut.r1) at={t0+48.3*ui}
.meas tran got2a3 find v(rxd3) at={t0+52.5*ui}
.meas tran got2b3 find v(rxd7) at={t0+52.5*ui}
.meas tran pass_bank2 param='((got2a0>vdd/2)==(ref2a0>vdd/2))*((got2b0>vdd/2)==(ref2b0>vdd/2))*((got2a1>vdd/2)==(ref2a1>vdd/2))*((got2b1>vdd/2)==(ref2b1>vdd/2))*((got2a2>vdd/2)==(ref2a2>vdd/2))*((got2b2>vdd/2)==(ref2b2>vdd/2))*((got2a3>vdd/2)==(ref2a3>vdd/2))*((got2b3>vdd/2)==(ref2b3>vdd/2))'
.meas tran ref3a0 find v(xdut.r2) at={t0+52.3*ui}
.meas tran ref3b0 find v(xdut.r2) at={t0+56.3*ui}
.meas tran got3a0 find v(rxd0) at={t0+60.5*ui}
.meas tran got3b0 find v(rxd4) at={t0+60.5*ui}
.meas tran ref3a1 find v(xdut.r3) at={t0+52.3*ui}
.meas tran ref3b1 find v(xdut.r3) at={t0+56.3*ui}
.meas tran got3a1 find v(rxd1) at={t0+60.5*ui}
.meas tran got3b1 find v(rxd5) at={t0+60.5*ui}
.meas tran ref3a2 find v(xdut.r0) at={t0+52.3*ui}
.meas tran ref3b2 find v(xdut.r0) at={t0+56.3*ui}
.meas tran got3a2 find v(rxd2) at={t0+60.5*ui}
.meas tran got3b2 find v(rxd6) at={t0+60.5*ui}
.meas tran ref3a3 find v(xdut.r1) at={t0+52.3*ui}
.meas tran ref3b3 find v(xdut.r1) at={t0+56.3*ui}
.meas tran got3a3 find v(rxd3) at={t0+60.5*ui}
.meas tran got3b3 find v(rxd7) at={t0+60.5*ui}
.meas tran pass_bank3 param='((got3a0>vdd/2)==(ref3a0>vdd/2))*((got3b0>vdd/2)==(ref3b0>vdd/2))*((got3a1>vdd/2)==(ref3a1>vdd/2))*((got3b1>vdd/2)==(ref3b1>vdd/2))*((got3a2>vdd/2)==(ref3a2>vdd/2))*((got3b2>vdd/2)==(ref3b2>vdd/2))*((got3a3>vdd/2)==(ref3a3>vdd/2))*((got3b3>vdd/2)==(ref3b3>vdd/2))'
.meas tran demux_bank_hold_ui param='0.3*pass_bank0+0.5*pass_bank0*pass_bank2'
.meas tran demux_bank_setup_ui param='0.3*pass_bank1+0.5*pass_bank1*pass_bank3'

.meas tran demux_setup_margin_ui param='min(min(demux_retime2_setup_ui,demux_retime3_setup_ui),demux_bank_setup_ui)'
.meas tran demux_hold_margin_ui param='min(min(demux_retime2_hold_ui,demux_retime3_hold_ui),demux_bank_hold_ui)'
.end
