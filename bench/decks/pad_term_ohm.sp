pad_term termination resistance and pad capacitance
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu

vddq vddq 0 {vdd}
vodt_on on_src 0 {vdd}
vodt_off off_src 0 0
Ron on_src odt_on 1k
Roff off_src odt_off 1k

* small-signal resistance from 10 mV steps at each pad level
vlow0 low0 0 {0.4*vdd-0.005}
vlow1 low1 0 {0.4*vdd+0.005}
vmid0 mid0 0 {0.7*vdd-0.005}
vmid1 mid1 0 {0.7*vdd+0.005}
vhigh0 high0 0 {vdd-0.01}
vhigh1 high1 0 {vdd}
voff0 off0 0 {0.7*vdd-0.005}
voff1 off1 0 {0.7*vdd+0.005}
Xlow0 low0 odt_on vddq 0 pad_term
Xlow1 low1 odt_on vddq 0 pad_term
Xmid0 mid0 odt_on vddq 0 pad_term
Xmid1 mid1 odt_on vddq 0 pad_term
Xhigh0 high0 odt_on vddq 0 pad_term
Xhigh1 high1 odt_on vddq 0 pad_term
Xoff0 off0 odt_off vddq 0 pad_term
Xoff1 off1 odt_off vddq 0 pad_term

* pad capacitance at 1 GHz with the termination on
vcap cap 0 dc {0.7*vdd} ac 1
Xcap cap odt_on vddq 0 pad_term

.control
op
let pad_term_ohm_low = 0.01/(i(vlow0)-i(vlow1))
let pad_term_ohm_mid = 0.01/(i(vmid0)-i(vmid1))
let pad_term_ohm_high = 0.01/(i(vhigh0)-i(vhigh1))
let pad_term_ohm_off = 0.01/(i(voff0)-i(voff1))
print pad_term_ohm_low pad_term_ohm_mid pad_term_ohm_high pad_term_ohm_off
ac lin 1 1g 1g
let pad_term_cap_ff = -imag(i(vcap))/(2*pi*1e9)*1e15
print pad_term_cap_ff
.endc
.end
