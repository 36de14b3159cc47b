ring_freq_code: ring frequency at four dac codes, with the code for 3.5 ghz
.include header.spice
.include cells.spice
* KLU sparse solver: with the per-stage event latches the first point on slow devices at 0 c is
* solved only under KLU, where before them it failed under KLU
.option klu

.param railic={0.45+0.1*(rfactor-1)}

* codes 512, 200, 820 and 1023 in one transient, stepped at t1, t2 and t3. each code's rail
* settles for 1 ns, then three ring periods are measured. one operating point serves
* all four codes, because the operating points of later codes, held at a guessed rail, gave nan
* on slow devices at 0 and 25 c
.param t1=2.6n t2=6n t3=8.4n

* supply and code bits in units of vdd
Vsupply vdd 0 {vdd}
Vb0 bit0 0 pwl(0 0 {t1} 0 {t1+20p} 0 {t2} 0 {t2+20p} 0 {t3} 0 {t3+20p} {vdd})
Rb0 bit0 code0 1k
Vb1 bit1 0 pwl(0 0 {t1} 0 {t1+20p} 0 {t2} 0 {t2+20p} 0 {t3} 0 {t3+20p} {vdd})
Rb1 bit1 code1 1k
Vb2 bit2 0 pwl(0 0 {t1} 0 {t1+20p} 0 {t2} 0 {t2+20p} {vdd} {t3} {vdd} {t3+20p} {vdd})
Rb2 bit2 code2 1k
Vb3 bit3 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t3} 0 {t3+20p} {vdd})
Rb3 bit3 code3 1k
Vb4 bit4 0 pwl(0 0 {t1} 0 {t1+20p} 0 {t2} 0 {t2+20p} {vdd} {t3} {vdd} {t3+20p} {vdd})
Rb4 bit4 code4 1k
Vb5 bit5 0 pwl(0 0 {t1} 0 {t1+20p} 0 {t2} 0 {t2+20p} {vdd} {t3} {vdd} {t3+20p} {vdd})
Rb5 bit5 code5 1k
Vb6 bit6 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t3} 0 {t3+20p} {vdd})
Rb6 bit6 code6 1k
Vb7 bit7 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t3} 0 {t3+20p} {vdd})
Rb7 bit7 code7 1k
Vb8 bit8 0 pwl(0 0 {t1} 0 {t1+20p} 0 {t2} 0 {t2+20p} {vdd} {t3} {vdd} {t3+20p} {vdd})
Rb8 bit8 code8 1k
Vb9 bit9 0 pwl(0 {vdd} {t1} {vdd} {t1+20p} 0 {t2} 0 {t2+20p} {vdd} {t3} {vdd} {t3+20p} {vdd})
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

* both rings start on a running state 20 mv inside their rails, at the guessed rail. at exactly 0
* and the rail the internal drains of the off force devices leave the first point singular
.ic v(XR.s1p)=0.02 v(XR.s1n)={railic-0.02} v(XR.s2p)={railic-0.02} v(XR.s2n)=0.02 v(XR.s3p)=0.02 v(XR.s3n)={railic-0.02} v(XR.s4p)={railic-0.02} v(XR.s4n)=0.02 v(rail)={railic}
.ic v(XD.m1p)=0.02 v(XD.m1n)={railic-0.02} v(XD.m2p)={railic-0.02} v(XD.m2n)=0.02 v(XD.m3p)=0.02 v(XD.m3n)={railic-0.02} v(XD.m4p)={railic-0.02} v(XD.m4n)=0.02 v(XD.master)={railic}

* the window logic starts idle. the busy node's only pull-up is weak, and without this the
* first point is not solved on slow devices at 0 c
.ic v(XR.XBUSY.x)={vdd}

.control
* the segments of the .param line
let settle = 1e-9
compose starts values 0 2.6e-9 6e-9 8.4e-9
compose ends values 2.6e-9 6e-9 8.4e-9 10.6e-9
tran 1p 10.6n

let index = 0
foreach code 512 200 820 1023
  let from = starts[index] + settle
  meas tran ta when v(ph0)=v(half) rise=1 td=$&from
  meas tran tb when v(ph0)=v(half) rise=4 td=$&from
  if tb ge ends[index]
    echo "error: code $code ran slower than its segment allows"
  end
  meas tran mean avg v(rail) from=$&ta to=$&tb
  let freq = 3/(tb - ta)/1e9
  set freq$code = "$&freq"
  set rail$code = "$&mean"
  let index = index + 1
end

let ring_freq_200_ghz = $freq200
let ring_freq_512_ghz = $freq512
let ring_freq_820_ghz = $freq820
let ring_freq_1023_ghz = $freq1023
print ring_freq_200_ghz ring_freq_512_ghz ring_freq_820_ghz ring_freq_1023_ghz

* quadratic through the three codes around 3.5 ghz, solved by newton steps
if ring_freq_512_ghz gt 3.5
  let x0 = 200
  let x1 = 512
  let x2 = 820
  let f0 = $freq200
  let f1 = $freq512
  let f2 = $freq820
  let r0 = $rail200
  let r1 = $rail512
  let r2 = $rail820
else
  let x0 = 512
  let x1 = 820
  let x2 = 1023
  let f0 = $freq512
  let f1 = $freq820
  let f2 = $freq1023
  let r0 = $rail512
  let r1 = $rail820
  let r2 = $rail1023
end
let d1 = (f1 - f0)/(x1 - x0)
let d2 = ((f2 - f1)/(x2 - x1) - d1)/(x2 - x0)
let e1 = (r1 - r0)/(x1 - x0)
let e2 = ((r2 - r1)/(x2 - x1) - e1)/(x2 - x0)
let x = x0 + (3.5 - f0)/d1
let n = 0
while n < 8
  let fx = f0 + d1*(x - x0) + d2*(x - x0)*(x - x1)
  let slope = d1 + d2*(2*x - x0 - x1)
  let x = x - (fx - 3.5)/slope
  let n = n + 1
end
let slope = d1 + d2*(2*x - x0 - x1)
let ring_code_3g5 = x
let ring_rail_v = r0 + e1*(x - x0) + e2*(x - x0)*(x - x1)
let ring_dac_lsb_ppm = slope/3.5*1e6
print ring_code_3g5 ring_rail_v ring_dac_lsb_ppm
.endc
.end
