ring_startup: dac and gated ring from a supply ramp, frequency at the lock code against the operating-point start
.include header.spice
.include cells.spice
* no KLU, as in the ring deck

* the lock code for 3.5 ghz of the ring deck at each corner (431 at tt, 815 at ss, 210 at ff),
* from the corner's resistor factor as ring_dac_rails takes its code
.param code={floor(431 + 2560*max(rfactor-1, 0) - 1473*max(1-rfactor, 0) + 0.5)}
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

* held=0: vdd ramps from 0 in tramp and every node starts at 0 v (tran uic, and every .ic below
* is then 0, as if it were absent). held=1: the reference run, vdd held at its level from the
* start and the rings started running at a guessed rail, as in ring_freq_code
.param held=0
.param tramp=100n
.param railic={held*(0.45+0.1*(rfactor-1))}

* largest step of the ramp run, 3 ps, and 2 ps on fast devices (see the control block)
.param tmaxstep={rfactor < 0.9 ? 2e-12 : 3e-12}
.csparam tmaxstep={tmaxstep}

* the bench's supply, and code bits that follow it as the logic's outputs would
Vsupply vdd 0 pwl(0 {held*vdd} {tramp} {vdd})
Eb0 bit0 0 vdd 0 {b0}
Rb0 bit0 code0 1k
Eb1 bit1 0 vdd 0 {b1}
Rb1 bit1 code1 1k
Eb2 bit2 0 vdd 0 {b2}
Rb2 bit2 code2 1k
Eb3 bit3 0 vdd 0 {b3}
Rb3 bit3 code3 1k
Eb4 bit4 0 vdd 0 {b4}
Rb4 bit4 code4 1k
Eb5 bit5 0 vdd 0 {b5}
Rb5 bit5 code5 1k
Eb6 bit6 0 vdd 0 {b6}
Rb6 bit6 code6 1k
Eb7 bit7 0 vdd 0 {b7}
Rb7 bit7 code7 1k
Eb8 bit8 0 vdd 0 {b8}
Rb8 bit8 code8 1k
Eb9 bit9 0 vdd 0 {b9}
Rb9 bit9 code9 1k

* gating pulse and late pulse held low
Vpulse pulse_src 0 0
Rpulse pulse_src pulse 1k
Rlate pulse_src late 1k

* half-supply reference for the phase crossings
Rhalf1 vdd half 10k
Rhalf2 half 0 10k

XD code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 rail replica trim vdd 0 ring_dac
XR rail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 gated_ring

* clock_trim inputs on the even phases, and one idle stage on each copied rail, as in the ring deck
Cph0 ph0 0 1f
Cph2 ph2 0 1f
Cph4 ph4 0 1f
Cph6 ph6 0 1f
Xreplica_load 0 vdd rlp rln 0 vdd 0 vdd replica vdd 0 ring_stage
Xtrim_load 0 vdd tlp tln 0 vdd 0 vdd trim vdd 0 ring_stage

* the reference run's start, the ring deck's; all 0 v in the ramp run
.ic v(XR.s1p)={held*0.02} v(XR.s1n)={railic-held*0.02} v(XR.s2p)={railic-held*0.02} v(XR.s2n)={held*0.02} v(XR.s3p)={held*0.02} v(XR.s3n)={railic-held*0.02} v(XR.s4p)={railic-held*0.02} v(XR.s4n)={held*0.02} v(rail)={railic}
.ic v(XD.m1p)={held*0.02} v(XD.m1n)={railic-held*0.02} v(XD.m2p)={railic-held*0.02} v(XD.m2n)={held*0.02} v(XD.m3p)={held*0.02} v(XD.m3n)={railic-held*0.02} v(XD.m4p)={railic-held*0.02} v(XD.m4n)={held*0.02} v(XD.master)={railic}
.ic v(XR.XBUSY.x)={held*vdd}

.control
* ramp run: vdd ramps for tramp, stays at the corner's vdd for tsettle, then eight ring periods
* are measured. these bsim-cmg devices give ngspice no truncation-error estimate that shortens the
* step (every step of the ramp is the largest step), so the largest step is the run's accuracy: 3 ps
* puts the ring's frequency about 0.05% below its 1 ps value at tt, while 5 to 20 ps stopped the run
* with no convergence once the rings' level shifters began to flip (130 ns at tt). at ff, 3 ps stopped
* a run at 268 ns with every loop settled, as faster devices need shorter steps in the lane too, so
* ff takes 2 ps (tmaxstep above). reltol and abstol are ngspice's defaults
* tramp here and in the .param line above are the same ramp. the run goes on 6 ns after tend, so a
* ring that has not reached its frequency still gives its nine crossings down to 1.5 ghz
let tramp = 100e-9
let tsettle = 200e-9
let tend = tramp + tsettle
let tstop = tend + 6e-9
save vdd rail replica trim ph0 half xd.master xd.xcore.vgp xd.xcore.vcas xd.xcore.vcasref xd.xcore.na xd.xcore.nb xd.xcore.vo xd.vbn xd.xcore.st
tran 1p $&tstop 0 $&tmaxstep uic
rusage elapsed
meas tran ta when v(ph0)=v(half) rise=1 td=$&tend
meas tran tb when v(ph0)=v(half) rise=9 td=$&tend
let ring_startup_ghz = 8/(tb - ta)/1e9
meas tran railend avg v(rail) from=$&ta to=$&tb
meas tran vgpend avg v(xd.xcore.vgp) from=$&ta to=$&tb
meas tran vcasend avg v(xd.xcore.vcas) from=$&ta to=$&tb
meas tran voend avg v(xd.xcore.vo) from=$&ta to=$&tb
* the drift of the rail and the loops' nodes over the 20 ns before the measurement, which shows a
* node still on its way
let tdrift = tend - 20e-9
let tdrift2 = tdrift + 3e-9
meas tran raildr avg v(rail) from=$&tdrift to=$&tdrift2
meas tran vgpdr avg v(xd.xcore.vgp) from=$&tdrift to=$&tdrift2
meas tran vcasdr avg v(xd.xcore.vcas) from=$&tdrift to=$&tdrift2
meas tran vodr avg v(xd.xcore.vo) from=$&tdrift to=$&tdrift2
set startup_ghz = "$&ring_startup_ghz"
let value = railend
set startup_rail = "$&value"
let value = vgpend
set startup_vgp = "$&value"
let value = vcasend
set startup_vcas = "$&value"
let value = voend
set startup_vo = "$&value"
let value = (railend - raildr)*1e3
set drift_rail = "$&value"
let value = (vgpend - vgpdr)*1e3
set drift_vgp = "$&value"
let value = (vcasend - vcasdr)*1e3
set drift_vcas = "$&value"
let value = (voend - vodr)*1e3
set drift_vo = "$&value"
wrdata ring_startup_wave.txt v(vdd) v(rail) v(xd.master) v(xd.xcore.vgp) v(xd.xcore.vcas) v(xd.xcore.vcasref) v(xd.xcore.na) v(xd.xcore.nb) v(xd.xcore.vo) v(xd.vbn) v(xd.xcore.st)

* reference run at the same code: the operating point with the rings held at a guessed rail, then
* eight periods after 1 ns of settling at the ring deck's 1 ps step
alterparam held=1
reset
save vdd rail ph0 half xd.xcore.vgp xd.xcore.vcas xd.xcore.vo
tran 1p 3.6n
rusage elapsed
meas tran ta when v(ph0)=v(half) rise=1 td=1n
meas tran tb when v(ph0)=v(half) rise=9 td=1n
meas tran railref avg v(rail) from=$&ta to=$&tb
meas tran vgpref avg v(xd.xcore.vgp) from=$&ta to=$&tb
meas tran vcasref avg v(xd.xcore.vcas) from=$&ta to=$&tb
meas tran voref avg v(xd.xcore.vo) from=$&ta to=$&tb
let ring_startup_ref_ghz = 8/(tb - ta)/1e9
let ring_startup_ref_rail_v = railref
let ring_startup_ref_vgp_v = vgpref
let ring_startup_ref_vcas_v = vcasref
let ring_startup_ref_vo_v = voref

let ring_startup_ghz = $startup_ghz
let ring_startup_rail_v = $startup_rail
let ring_startup_vgp_v = $startup_vgp
let ring_startup_vcas_v = $startup_vcas
let ring_startup_vo_v = $startup_vo
let ring_startup_rail_drift_mv = $drift_rail
let ring_startup_vgp_drift_mv = $drift_vgp
let ring_startup_vcas_drift_mv = $drift_vcas
let ring_startup_vo_drift_mv = $drift_vo
let ring_startup_error_pct = abs(ring_startup_ghz/ring_startup_ref_ghz - 1)*100
let ring_startup_settle_ns = tsettle*1e9
print ring_startup_ghz ring_startup_ref_ghz ring_startup_error_pct ring_startup_settle_ns
print ring_startup_rail_v ring_startup_ref_rail_v ring_startup_vgp_v ring_startup_ref_vgp_v
print ring_startup_vcas_v ring_startup_ref_vcas_v ring_startup_vo_v ring_startup_ref_vo_v
print ring_startup_rail_drift_mv ring_startup_vgp_drift_mv ring_startup_vcas_drift_mv ring_startup_vo_drift_mv
.endc
.end
