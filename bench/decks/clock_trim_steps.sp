clock_trim phase steps, skew and power against a running ring
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

* rail that runs the ring near 3.5 GHz, picked by the corner's cfactor since the header names no corner;
* the benches replace it with the ring deck's rail for 3.5 GHz at their own corner and wire load
.param vtrim={cfactor > 1.1 ? 0.502 : (cfactor < 0.9 ? 0.397 : 0.437)}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsupply={vdd}

* supplies
Vring vddring 0 {vdd}
Vblock vddblock 0 {vdd}
Vbench vddbench 0 {vdd}
Vrail railsrc 0 {vtrim}
Rring railsrc ringrail {10*rfactor}
Vsense railsrc trimsense 0
Rtrim trimsense trim {10*rfactor}

* ring with its edge inputs held low
Vpulse pulsesrc 0 0
Rpulse pulsesrc pulse {1k*rfactor}
Rlate pulsesrc late {1k*rfactor}
Xring ringrail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddring 0 gated_ring
.ic v(xring.s1p)=0 v(xring.s1n)={vtrim} v(xring.s2p)={vtrim} v(xring.s2n)=0 v(xring.s3p)=0 v(xring.s3n)={vtrim} v(xring.s4p)={vtrim} v(xring.s4n)=0

* code counter, one step per ring period after three settling periods
* the code steps on ph4, after the trim stage of clk0 has settled, and the select follows on ph6 while both branches are high
* the start flops run on ph2, while ph4 is low, so the first count cannot come from a clipped pulse
Vone onesrc 0 {vdd}
Aadc [ph2 ph4 ph6 onesrc] [dph2 dph4 dph6 one] adcbridge
Arun1 one dph2 null null run1 run1b flop
Arun2 run1 dph2 null null run2 run2b flop
Arun3 run2 dph2 null null run3 run3b flop
Aadvance [dph4 run3] advance andgate
Acount0 count0b advance null null count0 count0b flop
Acount1 count1b count0b null null count1 count1b flop
Acount2 count2b count1b null null count2 count2b flop
Acount3 count3b count2b null null count3 count3b flop
Acount4 count4b count3b null null count4 count4b flop
Aselect count4 dph6 null null select selectb flop
Adac [count0 count1 count2 count3 select] [code0 code1 code2 code3 codesel] dacbridge
.model adcbridge adc_bridge(in_low={0.499*vdd} in_high={0.501*vdd} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model andgate d_and(rise_delay=1p fall_delay=1p)
.model dacbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Rcode0 code0 trim0 {1k*rfactor}
Rcode1 code1 trim1 {1k*rfactor}
Rcode2 code2 trim2 {1k*rfactor}
Rcode3 code3 trim3 {1k*rfactor}
Rcodesel codesel phase_sel {1k*rfactor}

Xtrim ph0 ph2 ph4 ph6 trim trim0 trim1 trim2 trim3 phase_sel clk0 clk1 clk2 clk3 clkdiv vddblock 0 clock_trim

* clock loads: sampler clock input, four demux flop clocks and the route
.subckt bench_clkload clk vdd vss
Nsn vss clk vss vss nmos_lvt l=20n nfin=12
Nsp vdd clk vdd vdd pmos_lvt l=20n nfin=8
Nfn vss clk vss vss nmos_lvt l=20n nfin=6
Nfp vdd clk vdd vdd pmos_lvt l=20n nfin=6
Croute clk vss {0.5f*cfactor}
.ends bench_clkload
Xload0 clk0 vddbench 0 bench_clkload
Xload1 clk1 vddbench 0 bench_clkload
Xload2 clk2 vddbench 0 bench_clkload
Xload3 clk3 vddbench 0 bench_clkload
Ndivn 0 clkdiv 0 0 nmos_lvt l=20n nfin=2
Ndivp vddbench clkdiv vddbench vddbench pmos_lvt l=20n nfin=2

.tran 1p 10n

.control
run

* intermediate measures go to /dev/null, so only the figures below are printed

* unit interval from 32 ring periods
let first = -1
let last = -1
meas tran first when v(ph0)=$&vhalf rise=2 > /dev/null
meas tran last when v(ph0)=$&vhalf rise=34 > /dev/null
let ui = (last - first) / 128
let ran = (first gt 0) * (last gt 0)
if ran lt 1
  echo error: clock_trim ring did not run 34 periods
  quit
end

* one edge per period, binned by its position 16 phase_sel + trim
let delay = vector(32) * 0
let seen = vector(32) * 0
let j = 2
while j le 34
  let tph = -1
  let tclk = -1
  meas tran tph when v(ph0)=$&vhalf rise=$&j > /dev/null
  meas tran tclk when v(clk0)=$&vhalf rise=1 from=$&tph > /dev/null
  let found = (tph gt 0) * (tclk gt 0)
  if found lt 1
    echo error: clock_trim edge $&j not found
    quit
  end
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let bs = -1
  meas tran b0 find v(trim0) at=$&tph > /dev/null
  meas tran b1 find v(trim1) at=$&tph > /dev/null
  meas tran b2 find v(trim2) at=$&tph > /dev/null
  meas tran b3 find v(trim3) at=$&tph > /dev/null
  meas tran bs find v(phase_sel) at=$&tclk > /dev/null
  let read = (b0 gt -0.5) * (b1 gt -0.5) * (b2 gt -0.5) * (b3 gt -0.5) * (bs gt -0.5)
  if read lt 1
    echo error: clock_trim code not read at edge $&j
    quit
  end
  let position = 16 * (bs gt vhalf) + 8 * (b3 gt vhalf) + 4 * (b2 gt vhalf) + 2 * (b1 gt vhalf) + (b0 gt vhalf)
  let delay[position] = (tclk - tph) / ui
  let seen[position] = 1
  let j = j + 1
end
if vecmin(seen) lt 1
  echo error: clock_trim not every position measured
  quit
end

* steps on the circular axis, the last one wraps to position 0 of the next ui
let stride = vector(32) * 0
let p = 0
while p lt 31
  let q = p + 1
  let stride[p] = delay[q] - delay[p]
  let p = q
end
let stride[31] = delay[0] + 1 - delay[31]
let inner = stride[0,30]
let step_min = vecmin(inner)
let step_max = vecmax(inner)
let gap_max = vecmax(stride)
let dnl = abs(stride * 32 - 1)
let dnl_max = vecmax(dnl)
let delay0 = delay[0] * ui * 1e12

* skew and power in the second period, before the code first changes
let tp0 = -1
let tp2 = -1
let tp4 = -1
let tp6 = -1
let tc0 = -1
let tc1 = -1
let tc2 = -1
let tc3 = -1
let tdiv = -1
meas tran tp0 when v(ph0)=$&vhalf rise=2 > /dev/null
meas tran tp2 when v(ph2)=$&vhalf rise=1 from=$&tp0 > /dev/null
meas tran tp4 when v(ph4)=$&vhalf rise=1 from=$&tp0 > /dev/null
meas tran tp6 when v(ph6)=$&vhalf rise=1 from=$&tp0 > /dev/null
meas tran tc0 when v(clk0)=$&vhalf rise=1 from=$&tp0 > /dev/null
meas tran tc1 when v(clk1)=$&vhalf rise=1 from=$&tp2 > /dev/null
meas tran tc2 when v(clk2)=$&vhalf rise=1 from=$&tp4 > /dev/null
meas tran tc3 when v(clk3)=$&vhalf rise=1 from=$&tp6 > /dev/null
meas tran tdiv when v(clkdiv)=$&vhalf rise=1 from=$&tp0 > /dev/null
let found = (tp2 gt 0) * (tp4 gt 0) * (tp6 gt 0) * (tc0 gt 0) * (tc1 gt 0) * (tc2 gt 0) * (tc3 gt 0) * (tdiv gt 0)
if found lt 1
  echo error: clock_trim clock edges missing in the second period
  quit
end
let path = vector(4)
let path[0] = tc0 - tp0
let path[1] = tc1 - tp2
let path[2] = tc2 - tp4
let path[3] = tc3 - tp6
let skew = (vecmax(path) - vecmin(path)) / ui
let place = vector(4)
let place[0] = 0
let place[1] = tc1 - tc0 - ui
let place[2] = tc2 - tc0 - 2 * ui
let place[3] = tc3 - tc0 - 3 * ui
let spacing = (vecmax(place) - vecmin(place)) / ui
let divlag = (tdiv - tc0) * 1e12

* clk0 edges at the load
let tr10 = -1
let tr90 = -1
let tf90 = -1
let tf10 = -1
meas tran tr10 when v(clk0)=$&vlow rise=1 from=$&tp0 > /dev/null
meas tran tr90 when v(clk0)=$&vhigh rise=1 from=$&tp0 > /dev/null
meas tran tf90 when v(clk0)=$&vhigh fall=1 from=$&tc0 > /dev/null
meas tran tf10 when v(clk0)=$&vlow fall=1 from=$&tc0 > /dev/null
let edges = (tr10 gt 0) * (tr90 gt 0) * (tf90 gt 0) * (tf10 gt 0)
if edges lt 1
  echo error: clock_trim clk0 edges incomplete
  quit
end
let rise = (tr90 - tr10) * 1e12
let fall = (tf10 - tf90) * 1e12

* block power over one period, with the trim rail current counted at vdd
let tp1 = -1
meas tran tp1 when v(ph0)=$&vhalf rise=3 > /dev/null
if tp1 lt tp0
  echo error: clock_trim third ph0 edge missing
  quit
end
let iblock = 1
let itrim = 1
meas tran iblock avg i(Vblock) from=$&tp0 to=$&tp1 > /dev/null
meas tran itrim avg i(Vsense) from=$&tp0 to=$&tp1 > /dev/null
let drawn = (abs(iblock) lt 0.1) * (abs(itrim) lt 0.1)
if drawn lt 1
  echo error: clock_trim supply currents not measured
  quit
end
let power = (itrim - iblock) * vsupply * 1e3
let railua = itrim * 1e6

echo clock_trim_step_min_ui = $&step_min
echo clock_trim_step_max_ui = $&step_max
echo clock_trim_gap_max_ui = $&gap_max
echo clock_trim_dnl_max = $&dnl_max
echo clock_trim_skew_ui = $&skew
echo clock_trim_spacing_ui = $&spacing
echo clock_trim_power_mw = $&power
echo clock_trim_rail_ua = $&railua
echo clock_trim_delay0_ps = $&delay0
echo clock_trim_rise_ps = $&rise
echo clock_trim_fall_ps = $&fall
echo clock_trim_clkdiv_lag_ps = $&divlag
let ring_ghz = 1e-9 / (4 * ui)
echo clock_trim_ring_ghz = $&ring_ghz
let pos = 0
while pos lt 32
  let d = delay[pos]
  echo clock_trim_delay_ui_$&pos = $&d
  let pos = pos + 1
end
.endc

.end
