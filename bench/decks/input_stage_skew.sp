input_stage rise and fall delays on symmetric edges
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

* source levels that give vdd and 0.4 vdd at the pad against the 60 ohm termination
.param vhigh={vdd}
.param vlow={-0.1*vdd}

* supplies, vdd ramps up from zero for a robust operating point
vdd vdd 0 pwl(0 0 100p {vdd})
vddq vddq 0 {vdd}
vload vload 0 {vdd}
vodt odt_src 0 {vdd}
Rodt odt_src odt 1k

* idle high for 1 ns, then 0000111100001111 0 at 14 Gb/s behind 50 ohm with 18 ps 20-80% edges
vsource source 0 pwl(
+ 0 {vhigh} 1000.00p {vhigh} 1030.00p {vlow} 1285.72p {vlow}
+ 1315.72p {vhigh} 1571.44p {vhigh} 1601.44p {vlow} 1857.16p {vlow}
+ 1887.16p {vhigh} 2142.88p {vhigh} 2172.88p {vlow})
Rsource source pad 50
Xpad pad odt vddq 0 pad_term

* vref at code 32 behind the output resistance and decoupling of vref_dac
vvref vref_src 0 {0.7*vdd}
Rvref vref_src vref {5k*rfactor}
Cvref vref 0 {300f*cfactor}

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
Ned1_p ed1 data vload vload pmos_lvt l=20n nfin=3
Ned1_n ed1 data 0 0 nmos_lvt l=20n nfin=2
Ned2_p ed2 data vload vload pmos_lvt l=20n nfin=3
Ned2_n ed2 data 0 0 nmos_lvt l=20n nfin=2
Cwire_data data 0 {0.5f*cfactor}

.control
tran 0.5p 2.2n
let half = v(vddq)[0]/2
let vin = v(pad) - v(vref)

* edges after the second runs of four, whose histories mirror each other
meas tran pad_fall when vin=0 fall=2 td=1n > /dev/null
meas tran pad_rise when vin=0 rise=2 td=1n > /dev/null
meas tran data_fall when v(data)=$&half fall=2 td=1n > /dev/null
meas tran data_rise when v(data)=$&half rise=2 td=1n > /dev/null
let input_stage_delay_rise_ps = (data_rise - pad_rise)*1e12
let input_stage_delay_fall_ps = (data_fall - pad_fall)*1e12
let input_stage_data_skew_ps = input_stage_delay_rise_ps - input_stage_delay_fall_ps
print input_stage_data_skew_ps input_stage_delay_rise_ps input_stage_delay_fall_ps
.endc
.end
