ring_stage_noise: timing jitter of one gated ring stage from its output noise and slope
.include header.spice
.include cells.spice
* no klu: it breaks .noise

* first guess of the rail that runs the ring at 3.5 ghz, refined below
.param ringrail={0.4345 + 0.44*max(rfactor-1, 0) - 0.27*max(1-rfactor, 0)}
.param bias={ringrail/2}
.csparam railguess={ringrail}
.csparam half={vdd/2}

vsupply vdd 0 {vdd}

* free-running ring on an ideal rail, for the stage delay and the output slope
vringrail ringrail 0 {ringrail}
vpulse pulse_src 0 0
rpulse pulse_src pulse 1k
rlate pulse_src late 1k
xring ringrail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 gated_ring
cph0 ph0 0 {1f*cfactor}
cph2 ph2 0 {1f*cfactor}
cph4 ph4 0 {1f*cfactor}
cph6 ph6 0 {1f*cfactor}
.ic v(xring.s1p)=0 v(xring.s1n)={ringrail} v(xring.s2p)={ringrail} v(xring.s2n)=0
+ v(xring.s3p)=0 v(xring.s3n)={ringrail} v(xring.s4p)={ringrail} v(xring.s4n)=0

* one stage with both inputs at its switching point, loaded as in the ring
vstagerail rail 0 {ringrail}
vin in 0 dc {bias} ac 1
xstage in in outp outn 0 vdd 0 vdd rail vdd 0 ring_stage
xnext outn outp nextp nextn 0 vdd 0 vdd rail vdd 0 ring_stage
xshift outp outn shiftp shiftn vdd 0 ring_shift
cw_outp outp 0 {wirecap*cfactor}
cw_outn outn 0 {wirecap*cfactor}
cshiftp shiftp 0 {1f*cfactor}
cshiftn shiftn 0 {1f*cfactor}
* the next stage's outputs are held still, so its input capacitance loads without miller gain
cnextp nextp 0 1n
cnextn nextn 0 1n

.control
* rail for 3.5 ghz: a newton step at about 14 mhz/mv, then a secant step, each run over three
* periods after 0.3 ns. a vector lives in the plot it was made in, so the state between runs
* is kept in variables
set railnow = "$&railguess"
set gain = "14"
set runs = "0"
set settled = "0"
repeat 3
  if $settled = 0
    alterparam ringrail = $railnow
    reset
    tran 1p 1.6n
    meas tran t1 when v(ph0)=$&half rise=1 td=0.3n
    meas tran t4 when v(ph0)=$&half rise=4 td=0.3n
    let freqnow = 3/(t4 - t1)/1e9
    set ring_stage_rail_v = "$railnow"
    set ring_stage_ring_ghz = "$&freqnow"
    if $runs > 0
      let fit = (freqnow - $freqold)/($railnow - $railold)
      set gain = "$&fit"
    end
    if abs(freqnow/3.5 - 1) < 2e-3
      set settled = "1"
    else
      let railnext = $railnow + (3.5 - freqnow)/$gain
      set railold = "$railnow"
      set freqold = "$&freqnow"
      set railnow = "$&railnext"
    end
    let count = $runs + 1
    set runs = "$&count"
  end
end

* slope of the differential output at its crossings, mean of both directions
let vdiff = v(xring.s1p) - v(xring.s1n)
let dvdt = deriv(vdiff)
meas tran tr1 when vdiff=0 rise=1 td=$&t1
meas tran tf1 when vdiff=0 fall=1 td=$&t1
meas tran tr2 when vdiff=0 rise=2 td=$&t1
meas tran tf2 when vdiff=0 fall=2 td=$&t1
meas tran sr1 find dvdt at=$&tr1
meas tran sf1 find dvdt at=$&tf1
meas tran sr2 find dvdt at=$&tr2
meas tran sf2 find dvdt at=$&tf2
meas tran crossing find v(xring.s1p) at=$&tr1
let edgeslope = (abs(sr1) + abs(sf1) + abs(sr2) + abs(sf2))/4
let stagedelay = (t4 - t1)/3/8
set ring_stage_slope_mv_per_ps = "$&edgeslope"
set ring_stage_delay_ps = "$&stagedelay"
set ring_stage_crossing_v = "$&crossing"

* switching point: both inputs at the level where the outputs equal them
dc vin 0 $ring_stage_rail_v 0.5m
meas dc vm when v(outp)=v(in)
set ring_stage_bias_v = "$&vm"
alter vin dc = $&vm

* band: 1/(2 pi^2 t) to 1 thz, t the stage delay. white current into the output node over one
* stage delay has the variance of the node's spectrum above 1/(2 pi^2 t), and the spectrum falls
* off above the node's pole long before 1 thz. the plateau below the band is printed apart
let bandlow = 1/(2*pi^2*$ring_stage_delay_ps)
set ring_stage_band_low_ghz = "$&bandlow"
noise v(outp,outn) vin dec 20 $ring_stage_band_low_ghz 1e12
let noisetotal = onoise_total
set ring_stage_noise_mv = "$&noisetotal"
noise v(outp,outn) vin dec 20 1e6 $ring_stage_band_low_ghz
let noisebelow = onoise_total
set ring_stage_noise_below_mv = "$&noisebelow"

let ring_stage_rail_v = $ring_stage_rail_v
let ring_stage_ring_ghz = $ring_stage_ring_ghz
let ring_stage_delay_ps = $ring_stage_delay_ps*1e12
let ring_stage_slope_mv_per_ps = $ring_stage_slope_mv_per_ps*1e-9
let ring_stage_crossing_v = $ring_stage_crossing_v
let ring_stage_bias_v = $ring_stage_bias_v
let ring_stage_band_low_ghz = $ring_stage_band_low_ghz/1e9
let ring_stage_noise_mv = $ring_stage_noise_mv*1e3
let ring_stage_noise_below_mv = $ring_stage_noise_below_mv*1e3
let ring_stage_jitter_ps = ring_stage_noise_mv/ring_stage_slope_mv_per_ps
print ring_stage_rail_v ring_stage_ring_ghz ring_stage_delay_ps ring_stage_slope_mv_per_ps
print ring_stage_crossing_v ring_stage_bias_v ring_stage_band_low_ghz ring_stage_noise_mv
print ring_stage_noise_below_mv ring_stage_jitter_ps
.endc
.end
