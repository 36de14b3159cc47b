input_stage data edges from the dram model through the channel
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu
.include bench/models/dram_driver.sp
.include bench/models/channel.sp

* supplies, the stage alone on vdd
* vdd ramps up from zero because the operating point of the whole chain at full supply often fails to converge
vdd vdd 0 pwl(0 0 100p {vdd})
vddq vddq 0 {vdd}
vload vload 0 {vdd}
vodt odt_src 0 {vdd}
Rodt odt_src odt 1k

* idle high for 1 ns, then 0000111100001111 0100101101 111 at 14 Gb/s from a 100 ohm source with 15 ps edges
vdata source 0 pwl(
+ 0 {vdd} 1000.00p {vdd} 1025.00p 0 1285.72p 0
+ 1310.72p {vdd} 1571.44p {vdd} 1596.44p 0 1857.16p 0
+ 1882.16p {vdd} 2142.88p {vdd} 2167.88p 0 2214.31p 0
+ 2239.31p {vdd} 2285.74p {vdd} 2310.74p 0 2428.60p 0
+ 2453.60p {vdd} 2500.03p {vdd} 2525.03p 0 2571.46p 0
+ 2596.46p {vdd} 2714.32p {vdd} 2739.32p 0 2785.75p 0
+ 2810.75p {vdd})
Rdata source din 100
Xdram din far vddq 0 dram_driver
Xchannel far pad 0 channel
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
tran 0.5p 3.1n
let supply = v(vddq)[0]
let half = supply/2
let low20 = 0.2*supply
let high80 = 0.8*supply
let vdiff = v(outp) - v(outn)
let vin = v(pad) - v(vref)
let vdiff_slope = deriv(vdiff)

* the bias loop has a zero-current state, so the reference must have started from the supply ramp
meas tran input_stage_start_bias_v find v(xdut.nbias) at=0.9n > /dev/null

* slope at every crossing of the pattern
let points = length(vdiff)
let before = vdiff[0,points-2]
let after = vdiff[1,points-1]
let crossing = ((before*after) le 0)*(time[1,points-1] gt 1n)
let slope = abs(vdiff_slope[1,points-1])
let input_stage_slope_mv_per_ps = vecmin(slope + 1e15*(1 - crossing))*1e-9

* delays on the edges after the second runs of four
meas tran pad_fall when vin=0 fall=2 td=1n > /dev/null
meas tran pad_rise when vin=0 rise=2 td=1n > /dev/null
meas tran diff_fall when vdiff=0 fall=2 td=1n > /dev/null
meas tran diff_rise when vdiff=0 rise=2 td=1n > /dev/null
meas tran data_fall when v(data)=$&half fall=2 td=1n > /dev/null
meas tran data_rise when v(data)=$&half rise=2 td=1n > /dev/null
let input_stage_channel_delay_rise_ps = (data_rise - pad_rise)*1e12
let input_stage_channel_delay_fall_ps = (data_fall - pad_fall)*1e12
let input_stage_channel_skew_ps = input_stage_channel_delay_rise_ps - input_stage_channel_delay_fall_ps
let input_stage_converter_skew_ps = (data_rise - diff_rise - data_fall + diff_fall)*1e12

* data edges
meas tran rise_start when v(data)=$&low20 rise=2 td=1n > /dev/null
meas tran rise_end when v(data)=$&high80 rise=2 td=1n > /dev/null
meas tran fall_start when v(data)=$&high80 fall=2 td=1n > /dev/null
meas tran fall_end when v(data)=$&low20 fall=2 td=1n > /dev/null
let input_stage_data_rise_ps = (rise_end - rise_start)*1e12
let input_stage_data_fall_ps = (fall_end - fall_start)*1e12

* power, common mode and swing over the pattern
meas tran supply_current avg i(vdd) from=1n to=3n > /dev/null
meas tran outp_mean avg v(outp) from=1n to=3n > /dev/null
meas tran outn_mean avg v(outn) from=1n to=3n > /dev/null
meas tran diff_high max vdiff from=1n to=3n > /dev/null
meas tran diff_low min vdiff from=1n to=3n > /dev/null
meas tran vref_max max v(vref) from=1n to=3n > /dev/null
meas tran vref_min min v(vref) from=1n to=3n > /dev/null
let input_stage_power_mw = -supply_current*supply*1e3
let input_stage_outcm_pattern_v = (outp_mean + outn_mean)/2
let input_stage_swing_mv = 1e3*(diff_high - diff_low)/2
let input_stage_vref_kick_mv = (vref_max - vref_min)*1e3

print input_stage_slope_mv_per_ps input_stage_channel_skew_ps input_stage_converter_skew_ps
print input_stage_channel_delay_rise_ps input_stage_channel_delay_fall_ps input_stage_data_rise_ps input_stage_data_fall_ps
print input_stage_power_mw input_stage_outcm_pattern_v input_stage_swing_mv input_stage_vref_kick_mv
print input_stage_start_bias_v
.endc
.end
