vref_dac levels, power and settling
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
Rlow low code_low 1k
Rhigh high code_high 1k

* copies of the input stage's vref devices near their operating point
vdrain drain 0 0.49
vtail tail 0 0.2

* static code 32 on its own supply
X32 code_low code_low code_low code_low code_low code_high vref32 vddm 0 vref_dac
Nload32_1 drain vref32 tail 0 nmos_lvt l=20n nfin=16
Nload32_2 drain vref32 tail 0 nmos_lvt l=20n nfin=16
Nload32_3 drain vref32 tail 0 nmos_lvt l=20n nfin=16
Nload32_4 drain vref32 tail 0 nmos_lvt l=20n nfin=16
Nload32_5 drain vref32 tail 0 nmos_lvt l=20n nfin=16
Nload32_6 drain vref32 tail 0 nmos_lvt l=20n nfin=16

* code steps 0 to 63 and 63 to 0 at 1 ns through the driving inverters
vstep step_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rstep step_src step_in 100
Nstep_p step_b step_in vdd vdd pmos_lvt l=20n nfin=12
Nstep_n step_b step_in 0 0 nmos_lvt l=20n nfin=8
Nbuf_p code_step step_b vdd vdd pmos_lvt l=20n nfin=12
Nbuf_n code_step step_b 0 0 nmos_lvt l=20n nfin=8
Xstep code_step code_step code_step code_step code_step code_step vstep_out vdd 0 vref_dac
Xdown step_b step_b step_b step_b step_b step_b vdown_out vdd 0 vref_dac
Nloadstep_1 drain vstep_out tail 0 nmos_lvt l=20n nfin=16
Nloadstep_2 drain vstep_out tail 0 nmos_lvt l=20n nfin=16
Nloadstep_3 drain vstep_out tail 0 nmos_lvt l=20n nfin=16
Nloadstep_4 drain vstep_out tail 0 nmos_lvt l=20n nfin=16
Nloadstep_5 drain vstep_out tail 0 nmos_lvt l=20n nfin=16
Nloadstep_6 drain vstep_out tail 0 nmos_lvt l=20n nfin=16
Nloaddown_1 drain vdown_out tail 0 nmos_lvt l=20n nfin=16
Nloaddown_2 drain vdown_out tail 0 nmos_lvt l=20n nfin=16
Nloaddown_3 drain vdown_out tail 0 nmos_lvt l=20n nfin=16
Nloaddown_4 drain vdown_out tail 0 nmos_lvt l=20n nfin=16
Nloaddown_5 drain vdown_out tail 0 nmos_lvt l=20n nfin=16
Nloaddown_6 drain vdown_out tail 0 nmos_lvt l=20n nfin=16

.control
tran 1p 16n 0 20p
let supply = v(vdd)[0]
let lsb = 0.00625*supply
let level0 = v(vstep_out)[0]
let level0_final = v(vdown_out)[length(time)-1]
let level32 = v(vref32)[0]
let level63 = v(vstep_out)[length(time)-1]
let vref_dac_err_lsb_worst = abs(level0 - 0.5*supply)/lsb
let err32 = abs(level32 - 0.7*supply)/lsb
let err63 = abs(level63 - (0.5 + 0.00625*63)*supply)/lsb
if err32 > vref_dac_err_lsb_worst
  let vref_dac_err_lsb_worst = err32
end
if err63 > vref_dac_err_lsb_worst
  let vref_dac_err_lsb_worst = err63
end
let vref_dac_power_mw = -i(vddm)[0]*supply*1e3
let outside = abs(v(vstep_out) - level63) gt lsb
let vref_dac_settle_ns = (vecmax(time*outside) - 1e-9)*1e9
let outside_down = abs(v(vdown_out) - level0_final) gt lsb
let vref_dac_settle_down_ns = (vecmax(time*outside_down) - 1e-9)*1e9
print vref_dac_err_lsb_worst vref_dac_power_mw vref_dac_settle_ns vref_dac_settle_down_ns
.endc
.end
