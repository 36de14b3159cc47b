ring_dac_rails: replica and trim rails against the ring rail, load step and power
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

.param ui=71.43p
.param code={floor(459 + 3000*max(rfactor-1, 0) - 1467*max(1-rfactor, 0) + 0.5)}
.param b0={floor(code/1) - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64) - 2*floor(code/128)}
.param b7={floor(code/128) - 2*floor(code/256)}
.param b8={floor(code/256) - 2*floor(code/512)}
.param b9={floor(code/512) - 2*floor(code/1024)}
.param railic={0.437 + 0.433*max(rfactor-1, 0) - 0.267*max(1-rfactor, 0)}

* the dac on its own supply for the power figure
Vsupply vdd 0 {vdd}
Vdac vdac 0 {vdd}
Vb0 bit0 0 {b0*vdd}
Rb0 bit0 code0 1k
Vb1 bit1 0 {b1*vdd}
Rb1 bit1 code1 1k
Vb2 bit2 0 {b2*vdd}
Rb2 bit2 code2 1k
Vb3 bit3 0 {b3*vdd}
Rb3 bit3 code3 1k
Vb4 bit4 0 {b4*vdd}
Rb4 bit4 code4 1k
Vb5 bit5 0 {b5*vdd}
Rb5 bit5 code5 1k
Vb6 bit6 0 {b6*vdd}
Rb6 bit6 code6 1k
Vb7 bit7 0 {b7*vdd}
Rb7 bit7 code7 1k
Vb8 bit8 0 {b8*vdd}
Rb8 bit8 code8 1k
Vb9 bit9 0 {b9*vdd}
Rb9 bit9 code9 1k

XD code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 rail replica trim vdac 0 ring_dac
XR rail gate_pulse gate_late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 gated_ring

* edge detector on the replica rail, 1010 data until 0.86 ns, gating off so the ring runs free
Vdata data_src 0 pulse(0 {vdd} 10p 10p 10p {ui-10p} {2*ui} 6)
Rdata data_src data 200
Vgate gate_src 0 0
Rgate gate_src gate_en 1k
XE data replica gate_en gate_pulse gate_late vdd 0 edge_detector

* clock_trim on the trim rail, mid trim code, its clocks loaded like sampler inputs
Vtrim3 trim3_src 0 {vdd}
Rtrim3 trim3_src trim3 1k
Vtrimlow trim_low 0 0
Rtrim0 trim_low trim0 1k
Rtrim1 trim_low trim1 1k
Rtrim2 trim_low trim2 1k
Rsel trim_low phase_sel 1k
XT ph0 ph2 ph4 ph6 trim trim0 trim1 trim2 trim3 phase_sel clk0 clk1 clk2 clk3 clkdiv vdd 0 clock_trim
Cclk0 clk0 0 1f
Cclk1 clk1 0 1f
Cclk2 clk2 0 1f
Cclk3 clk3 0 1f
Cclkdiv clkdiv 0 1f

* 40 ua load step on both copies at 1.2 ns
Ireplica_step replica 0 pwl(0 0 1.2n 0 1.22n 40u)
Itrim_step trim 0 pwl(0 0 1.2n 0 1.22n 40u)

.ic v(XR.s1p)=0 v(XR.s1n)={railic} v(XR.s2p)={railic} v(XR.s2n)=0 v(XR.s3p)=0 v(XR.s3n)={railic} v(XR.s4p)={railic} v(XR.s4n)=0 v(rail)={railic}
.ic v(replica)={railic} v(trim)={railic}
.ic v(XD.m1p)=0 v(XD.m1n)={railic} v(XD.m2p)={railic} v(XD.m2n)=0 v(XD.m3p)=0 v(XD.m3n)={railic} v(XD.m4p)={railic} v(XD.m4n)=0 v(XD.master)={railic}
.ic v(XR.XBUSY.x)={vdd}

.control
tran 1p 2.2n

* copy offset with data and clocks running
let dreplica = v(replica) - v(rail)
let dtrim = v(trim) - v(rail)
meas tran offreplica avg dreplica from=0.3n to=0.85n
meas tran offtrim avg dtrim from=0.3n to=0.85n
let ring_dac_copy_offset_mv = abs(offreplica)*1e3
if abs(offtrim) gt abs(offreplica)
  let ring_dac_copy_offset_mv = abs(offtrim)*1e3
end

* load step, dip against the level just before it and settling to within 2 mv of the final level
meas tran prereplica avg v(replica) from=1.0n to=1.2n
meas tran pretrim avg v(trim) from=1.0n to=1.2n
meas tran minreplica min v(replica) from=1.2n to=2.2n
meas tran mintrim min v(trim) from=1.2n to=2.2n
meas tran endreplica avg v(replica) from=1.9n to=2.2n
meas tran endtrim avg v(trim) from=1.9n to=2.2n
let ring_dac_copy_step_mv = (prereplica - minreplica)*1e3
if pretrim - mintrim gt prereplica - minreplica
  let ring_dac_copy_step_mv = (pretrim - mintrim)*1e3
end
let outreplica = abs(v(replica) - endreplica) gt 2e-3
let outtrim = abs(v(trim) - endtrim) gt 2e-3
let lastreplica = vecmax(time*outreplica)
let lasttrim = vecmax(time*outtrim)
let ring_dac_copy_settle_ns = (lastreplica - 1.2e-9)*1e9
if lasttrim gt lastreplica
  let ring_dac_copy_settle_ns = (lasttrim - 1.2e-9)*1e9
end

* dac and buffer power before the step, including the copies' load current
meas tran idac avg i(vdac) from=0.3n to=0.85n
let ring_dac_power_mw = -idac*v(vdac)[0]*1e3

print ring_dac_copy_offset_mv ring_dac_copy_step_mv ring_dac_copy_settle_ns ring_dac_power_mw
print offreplica offtrim
.endc
.end
