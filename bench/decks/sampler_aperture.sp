sampler_aperture: decision instant after the clock crossing, from data steps around the clock edge
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

.param ui=71.43p tper={4*ui} t0=150p vcm=0.5 rsrc={200*rfactor} swing=200m edge=10p
.param rise=0 fall=0
.csparam vhalf={vdd/2}
.csparam tread={t0+tper-30p}
.csparam tlook={t0-40p}

* supplies ramp up from zero because the operating point at ss and 0 C fails to converge with them on
vbench vddb 0 pwl(0 0 20p {vdd})
vsampler vdds 0 pwl(0 0 20p {vdd})

* clocks with 8 ps 20-80% edges behind the clock buffer output resistance
vck cksrc 0 pulse(0 {vdd} {t0} 13p 13p {tper/2-13p} {tper})
rckr cksrc clkr {400*rfactor}
rckf cksrc clkf {400*rfactor}
cw_clkr clkr 0 {1f*cfactor}
cw_clkf clkf 0 {1f*cfactor}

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

* data steps of 200 mV in 10 ps (20 mV/ps) across the threshold, rise and fall apart, each
* centred at the first clock edge plus its own shift
vrp srcrp 0 pwl(0 {vcm-swing/4} {t0+rise-edge/2} {vcm-swing/4} {t0+rise+edge/2} {vcm+swing/4})
vrn srcrn 0 pwl(0 {vcm+swing/4} {t0+rise-edge/2} {vcm+swing/4} {t0+rise+edge/2} {vcm-swing/4})
vfp srcfp 0 pwl(0 {vcm+swing/4} {t0+fall-edge/2} {vcm+swing/4} {t0+fall+edge/2} {vcm-swing/4})
vfn srcfn 0 pwl(0 {vcm-swing/4} {t0+fall-edge/2} {vcm-swing/4} {t0+fall+edge/2} {vcm+swing/4})
rrp srcrp inrp {rsrc}
rrn srcrn inrn {rsrc}
rfp srcfp infp {rsrc}
rfn srcfn infn {rsrc}
xrise inrp inrn clkr qr vdds 0 sampler
xfall infp infn clkf qf vdds 0 sampler
xloadr qr vddb 0 bench_qload
xloadf qf vddb 0 bench_qload

.control
* bisection of each step's shift from the clock edge: a rising step before the decision instant
* reads 1, a falling one 0
set riselow = "-32e-12"
set risehigh = "32e-12"
set falllow = "-32e-12"
set fallhigh = "32e-12"
set passes = "0"
repeat 9
  let risemid = ($riselow + $risehigh)/2
  let fallmid = ($falllow + $fallhigh)/2
  alterparam rise = $&risemid
  alterparam fall = $&fallmid
  reset
  tran 0.2p $&tread 0 0.5p
  meas tran qrise find v(qr) at=$&tread
  meas tran qfall find v(qf) at=$&tread
  if $passes < 8
    if qrise > vhalf
      set riselow = "$&risemid"
    else
      set risehigh = "$&risemid"
    end
    if qfall < vhalf
      set falllow = "$&fallmid"
    else
      set fallhigh = "$&fallmid"
    end
  end
  let count = $passes + 1
  set passes = "$&count"
end

* the last run sits on both flips: data crossing at the pins against the clock crossing at its pin
meas tran clockrise when v(clkr)=$&vhalf rise=1
meas tran clockfall when v(clkf)=$&vhalf rise=1
meas tran datarise when v(inrp)=v(inrn) cross=1 td=$&tlook
meas tran datafall when v(infp)=v(infn) cross=1 td=$&tlook
let sampler_aperture_rise_ps = (datarise - clockrise)*1e12
let sampler_aperture_fall_ps = (datafall - clockfall)*1e12
let sampler_aperture_ps = (sampler_aperture_rise_ps + sampler_aperture_fall_ps)/2
let sampler_aperture_bracket_ps = ($risehigh - $riselow)*1e12
* a flip outside the search leaves a bracket on its end
let sampler_aperture_found = ($riselow gt -32e-12)*($risehigh lt 32e-12)*($falllow gt -32e-12)*($fallhigh lt 32e-12)
print sampler_aperture_rise_ps sampler_aperture_fall_ps sampler_aperture_ps sampler_aperture_bracket_ps
print sampler_aperture_found
.endc
.end
