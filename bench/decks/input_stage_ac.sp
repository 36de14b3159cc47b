input_stage small-signal gain and bandwidth at the vref operating point
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

vdd vdd 0 {vdd}
vpad pad 0 dc {0.7*vdd} ac 1
* vref from the ladder at code 32
vlow low 0 0
vhigh high 0 {vdd}
Rlow low code_low 1k
Rhigh high code_high 1k
Xvref code_low code_low code_low code_low code_low code_high vref vdd 0 vref_dac
Xdut pad vref outp outn data vdd 0 input_stage

* four samplers on each output, three nfin=4 devices per side each
vsampler_tail sampler_tail 0 0.3
vsampler_drain sampler_drain 0 0.35
Nsampler1_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler2_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler3_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler4_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler5_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler6_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler7_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler8_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler9_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler10_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler11_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler12_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler1_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler2_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler3_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler4_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler5_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler6_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler7_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler8_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler9_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler10_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler11_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler12_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Cwire_p outp 0 {2f*cfactor}
Cwire_n outn 0 {2f*cfactor}

* edge detector inputs
Ned1_p ed1 data vdd vdd pmos_lvt l=20n nfin=3
Ned1_n ed1 data 0 0 nmos_lvt l=20n nfin=2
Ned2_p ed2 data vdd vdd pmos_lvt l=20n nfin=3
Ned2_n ed2 data 0 0 nmos_lvt l=20n nfin=2
Cwire_data data 0 {0.5f*cfactor}

.control
op
let input_stage_outcm_v = (v(outp) + v(outn))/2
let input_stage_bias_v = v(xdut.nbias)
print input_stage_outcm_v input_stage_bias_v
ac dec 200 100meg 100g
let gain = mag(v(outp) - v(outn))
let input_stage_gain = gain[0]
let input_stage_gain_db = 20*log10(gain[0])
let input_stage_peaking_db = 20*log10(vecmax(gain)/gain[0])
let below = gain lt (gain[0]/sqrt(2))
let input_stage_bw_ghz = vecmin(real(frequency) + 1e15*(1 - below))/1e9
print input_stage_gain input_stage_gain_db input_stage_bw_ghz input_stage_peaking_db

* magnitude against the 100 MHz gain, and phase, at fixed frequencies for the lane model's fit
let relative_db = db(gain/gain[0])
let phase_rad = cph(v(outp) - v(outn))
let relative_deg = (phase_rad - phase_rad[0])*180/pi
foreach f 1 2 3 4 5 6 7 8 10 12 14 16 18 20 25 30 35 40
  meas ac input_stage_db_{$f}ghz find relative_db at={$f}e9
  meas ac input_stage_deg_{$f}ghz find relative_deg at={$f}e9
end
.endc
.end
