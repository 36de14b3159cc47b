input_stage data edge through a channel stand-in
.include header.spice
.include cells.spice

* source levels that give vdd and 0.4 vdd at the pad against the 60 ohm termination
.param vhigh={vdd}
.param vlow={vdd - 0.6*vdd*(50 + 7.2 + 60)/60}

* lossy line, 12 sections of 2.5 ps with skin and dielectric branches, 7 dB at 7 GHz
.subckt standin_channel a b
.param rdc=0.6 rskin=16 lskin=0.4n lseries=125p cshunt=45f rdiel=200 cdiel=15f
R1 a a1 {rdc}
Rs1 a1 a2 {rskin}
Ls1 a1 a2 {lskin}
L1 a2 n1 {lseries}
C1 n1 0 {cshunt}
Rd1 n1 d1 {rdiel}
Cd1 d1 0 {cdiel}
R2 n1 x2a {rdc}
Rs2 x2a x2b {rskin}
Ls2 x2a x2b {lskin}
L2 x2b n2 {lseries}
C2 n2 0 {cshunt}
Rd2 n2 d2 {rdiel}
Cd2 d2 0 {cdiel}
R3 n2 x3a {rdc}
Rs3 x3a x3b {rskin}
Ls3 x3a x3b {lskin}
L3 x3b n3 {lseries}
C3 n3 0 {cshunt}
Rd3 n3 d3 {rdiel}
Cd3 d3 0 {cdiel}
R4 n3 x4a {rdc}
Rs4 x4a x4b {rskin}
Ls4 x4a x4b {lskin}
L4 x4b n4 {lseries}
C4 n4 0 {cshunt}
Rd4 n4 d4 {rdiel}
Cd4 d4 0 {cdiel}
R5 n4 x5a {rdc}
Rs5 x5a x5b {rskin}
Ls5 x5a x5b {lskin}
L5 x5b n5 {lseries}
C5 n5 0 {cshunt}
Rd5 n5 d5 {rdiel}
Cd5 d5 0 {cdiel}
R6 n5 x6a {rdc}
Rs6 x6a x6b {rskin}
Ls6 x6a x6b {lskin}
L6 x6b n6 {lseries}
C6 n6 0 {cshunt}
Rd6 n6 d6 {rdiel}
Cd6 d6 0 {cdiel}
R7 n6 x7a {rdc}
Rs7 x7a x7b {rskin}
Ls7 x7a x7b {lskin}
L7 x7b n7 {lseries}
C7 n7 0 {cshunt}
Rd7 n7 d7 {rdiel}
Cd7 d7 0 {cdiel}
R8 n7 x8a {rdc}
Rs8 x8a x8b {rskin}
Ls8 x8a x8b {lskin}
L8 x8b n8 {lseries}
C8 n8 0 {cshunt}
Rd8 n8 d8 {rdiel}
Cd8 d8 0 {cdiel}
R9 n8 x9a {rdc}
Rs9 x9a x9b {rskin}
Ls9 x9a x9b {lskin}
L9 x9b n9 {lseries}
C9 n9 0 {cshunt}
Rd9 n9 d9 {rdiel}
Cd9 d9 0 {cdiel}
R10 n9 x10a {rdc}
Rs10 x10a x10b {rskin}
Ls10 x10a x10b {lskin}
L10 x10b n10 {lseries}
C10 n10 0 {cshunt}
Rd10 n10 d10 {rdiel}
Cd10 d10 0 {cdiel}
R11 n10 x11a {rdc}
Rs11 x11a x11b {rskin}
Ls11 x11a x11b {lskin}
L11 x11b n11 {lseries}
C11 n11 0 {cshunt}
Rd11 n11 d11 {rdiel}
Cd11 d11 0 {cdiel}
R12 n11 x12a {rdc}
Rs12 x12a x12b {rskin}
Ls12 x12a x12b {lskin}
L12 x12b b {lseries}
C12 b 0 {cshunt}
Rd12 b d12 {rdiel}
Cd12 d12 0 {cdiel}
.ends standin_channel

* supplies, the stage alone on vdd
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vload vload 0 {vdd}
vodt odt_src 0 {vdd}
Rodt odt_src odt 1k

* data source, idle high, then 0000111100001111 0100101101 111 at 14 Gb/s with 18 ps 20-80% edges
vsource source 0 pwl(
+ 0 {vhigh} 400.00p {vhigh} 430.00p {vlow} 685.72p {vlow}
+ 715.72p {vhigh} 971.44p {vhigh} 1001.44p {vlow} 1257.16p {vlow}
+ 1287.16p {vhigh} 1542.88p {vhigh} 1572.88p {vlow} 1614.31p {vlow}
+ 1644.31p {vhigh} 1685.74p {vhigh} 1715.74p {vlow} 1828.60p {vlow}
+ 1858.60p {vhigh} 1900.03p {vhigh} 1930.03p {vlow} 1971.46p {vlow}
+ 2001.46p {vhigh} 2114.32p {vhigh} 2144.32p {vlow} 2185.75p {vlow}
+ 2215.75p {vhigh})
Rsource source line 50
Xchannel line pad standin_channel
Xpad pad odt vddq 0 pad_term

* vref at code 32 behind the output resistance and decoupling of vref_dac
vvref vref_src 0 {0.7*vdd}
Rvref vref_src vref {5k*rfactor}
Cvref vref 0 {300f*cfactor}

Xdut pad vref outp outn data vdd 0 input_stage

* starting guess, because the sampler stand-ins with drain tied to source stall gmin stepping
.nodeset v(pad)={vdd} v(data)={vdd}

* four samplers on each output, three nfin=4 devices per side each
vsampler sampler_tail 0 0.3
Nsampler1_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler2_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler3_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler4_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler5_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler6_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler7_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler8_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler9_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler10_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler11_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler12_p sampler_tail outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler1_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler2_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler3_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler4_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler5_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler6_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler7_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler8_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler9_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler10_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler11_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler12_n sampler_tail outn sampler_tail 0 nmos_lvt l=20n nfin=4
Cwire_p outp 0 {2f*cfactor}
Cwire_n outn 0 {2f*cfactor}

* edge detector inputs
Ned1_p ed1 data vload vload pmos_lvt l=20n nfin=3
Ned1_n ed1 data 0 0 nmos_lvt l=20n nfin=2
Ned2_p ed2 data vload vload pmos_lvt l=20n nfin=3
Ned2_n ed2 data 0 0 nmos_lvt l=20n nfin=2
Cwire_data data 0 {0.5f*cfactor}

* stand-in loss between 50 ohm ports
vloss loss_src 0 dc 0 ac 2
Rloss_in loss_src loss_a 50
Xloss loss_a loss_b standin_channel
Rloss_out loss_b 0 50

.control
tran 0.5p 2.5n
let half = v(vdd)[0]/2
let low20 = 0.2*v(vdd)[0]
let high80 = 0.8*v(vdd)[0]
let vdiff = v(outp) - v(outn)
let vin = v(pad) - v(vref)
let vdiff_slope = deriv(vdiff)

* slope at every crossing of the pattern
let points = length(vdiff)
let before = vdiff[0,points-2]
let after = vdiff[1,points-1]
let crossing = ((before*after) le 0)*(time[1,points-1] gt 400p)
let slope = abs(vdiff_slope[1,points-1])
let input_stage_slope_mv_per_ps = vecmin(slope + 1e15*(1 - crossing))*1e-9

* delays on the edges after the second runs of four
meas tran input_stage_pad_fall_at_s when vin=0 fall=2
meas tran input_stage_pad_rise_at_s when vin=0 rise=2
meas tran input_stage_data_fall_at_s when v(data)=half fall=2
meas tran input_stage_data_rise_at_s when v(data)=half rise=2
let input_stage_delay_rise_ps = (input_stage_data_rise_at_s - input_stage_pad_rise_at_s)*1e12
let input_stage_delay_fall_ps = (input_stage_data_fall_at_s - input_stage_pad_fall_at_s)*1e12
let input_stage_data_skew_ps = input_stage_delay_rise_ps - input_stage_delay_fall_ps

* data edges
meas tran input_stage_rise_start_s when v(data)=low20 rise=2
meas tran input_stage_rise_end_s when v(data)=high80 rise=2
meas tran input_stage_fall_start_s when v(data)=high80 fall=2
meas tran input_stage_fall_end_s when v(data)=low20 fall=2
let input_stage_data_rise_ps = (input_stage_rise_end_s - input_stage_rise_start_s)*1e12
let input_stage_data_fall_ps = (input_stage_fall_end_s - input_stage_fall_start_s)*1e12

* power and common mode over the pattern
meas tran input_stage_supply_a avg i(vdd) from=400p to=2.4n
meas tran input_stage_outp_mean_v avg v(outp) from=400p to=2.4n
meas tran input_stage_outn_mean_v avg v(outn) from=400p to=2.4n
let input_stage_power_mw = -input_stage_supply_a*v(vdd)[0]*1e3
let input_stage_outcm_pattern_v = (input_stage_outp_mean_v + input_stage_outn_mean_v)/2
meas tran input_stage_diff_high_v max vdiff from=400p to=2.4n
meas tran input_stage_diff_low_v min vdiff from=400p to=2.4n
let input_stage_swing_mv = 1e3*(input_stage_diff_high_v - input_stage_diff_low_v)/2

meas tran input_stage_vref_max_v max v(vref) from=400p to=2.4n
meas tran input_stage_vref_min_v min v(vref) from=400p to=2.4n
let input_stage_vref_kick_mv = (input_stage_vref_max_v - input_stage_vref_min_v)*1e3
print input_stage_slope_mv_per_ps input_stage_data_skew_ps input_stage_delay_rise_ps input_stage_delay_fall_ps
print input_stage_data_rise_ps input_stage_data_fall_ps input_stage_power_mw input_stage_outcm_pattern_v input_stage_swing_mv input_stage_vref_kick_mv
ac lin 1 7g 7g
let input_stage_channel_loss_db = -20*log10(mag(v(loss_b)))
print input_stage_channel_loss_db
.endc
.end
