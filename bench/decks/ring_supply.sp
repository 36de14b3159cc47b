ring_supply: ring frequency at a fixed code against a 10 mv supply step
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

* a code near 3.5 ghz at each corner, picked by the corner's passive factor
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
.param dv=0
.param railic={0.437 + 0.433*max(rfactor-1, 0) - 0.267*max(1-rfactor, 0)}

* supply and static code bits, all from the lowered supply in the third run
Vsupply vdd 0 {vdd-dv}
Vb0 bit0 0 {b0*(vdd-dv)}
Rb0 bit0 code0 1k
Vb1 bit1 0 {b1*(vdd-dv)}
Rb1 bit1 code1 1k
Vb2 bit2 0 {b2*(vdd-dv)}
Rb2 bit2 code2 1k
Vb3 bit3 0 {b3*(vdd-dv)}
Rb3 bit3 code3 1k
Vb4 bit4 0 {b4*(vdd-dv)}
Rb4 bit4 code4 1k
Vb5 bit5 0 {b5*(vdd-dv)}
Rb5 bit5 code5 1k
Vb6 bit6 0 {b6*(vdd-dv)}
Rb6 bit6 code6 1k
Vb7 bit7 0 {b7*(vdd-dv)}
Rb7 bit7 code7 1k
Vb8 bit8 0 {b8*(vdd-dv)}
Rb8 bit8 code8 1k
Vb9 bit9 0 {b9*(vdd-dv)}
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

* clock_trim inputs on the even phases
Cph0 ph0 0 1f
Cph2 ph2 0 1f
Cph4 ph4 0 1f
Cph6 ph6 0 1f

* one idle stage on each copied rail, their activity belongs to ring_dac_rails
Xreplica_load 0 vdd rlp rln 0 vdd 0 vdd replica vdd 0 ring_stage
Xtrim_load 0 vdd tlp tln 0 vdd 0 vdd trim vdd 0 ring_stage

* both rings start on a running state and their rails at the guessed value
.ic v(XR.s1p)=0 v(XR.s1n)={railic} v(XR.s2p)={railic} v(XR.s2n)=0 v(XR.s3p)=0 v(XR.s3n)={railic} v(XR.s4p)={railic} v(XR.s4n)=0 v(rail)={railic}
.ic v(XD.m1p)=0 v(XD.m1n)={railic} v(XD.m2p)={railic} v(XD.m2n)=0 v(XD.m3p)=0 v(XD.m3n)={railic} v(XD.m4p)={railic} v(XD.m4n)=0 v(XD.master)={railic}
.ic v(XR.XBUSY.x)={vdd-dv}

.control
* the rails settle within 0.3 ns of the start, so one run at each supply measures three ring
* periods after that
foreach run 1 2
  if $run eq 2
    alterparam dv = 0.01
  end
  reset
  tran 1p 1.35n
  meas tran t1 when v(ph0)=v(half) rise=1 td=0.3n
  meas tran t4 when v(ph0)=v(half) rise=4 td=0.3n
  meas tran mean avg v(rail) from=$&t1 to=$&t4
  let freq = 3/(t4 - t1)
  set freq$run = "$&freq"
  set rail$run = "$&mean"
end

let ring_supply_freq_ghz = $freq1/1e9
let ring_supply_ppm_per_mv = abs($freq1 - $freq2)/$freq1/10*1e6
let ring_supply_rail_uv_per_mv = ($rail1 - $rail2)/10*1e6
print ring_supply_freq_ghz ring_supply_ppm_per_mv ring_supply_rail_uv_per_mv
.endc
.end
