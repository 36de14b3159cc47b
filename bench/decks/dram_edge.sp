dram driver edges and low level into the channel
.include header.spice
.include bench/models/dram_driver.sp
.include bench/models/channel.sp

.param ui=71.428571p
.csparam ui={ui}
.csparam vdd={vdd}

* idle high, 42 UI low, then high again, from a 100 ohm source with 15 ps edges
vddq vddq 0 {vdd}
vdata data 0 dc 0 pwl(0 {vdd} 500p {vdd} 515p 0 3500p 0 3515p {vdd})
rdata data din 100
xdram din pad vddq 0 dram_driver
xchannel pad far 0 channel
rterm far vddq 60
cterm far 0 200f

* The lossy line's input impedance keeps creeping for nanoseconds, so each
* edge is measured from the pad's level before it to the level 1 UI after
* its mid-swing crossing, not between the DC levels.
.control
tran 0.5p 4.5n
let half = vdd / 2
meas tran fall_start when v(din)=$&half fall=1 > /dev/null
meas tran rise_start when v(din)=$&half rise=1 > /dev/null
meas tran fall_v0 find v(pad) at=$&fall_start > /dev/null
meas tran rise_v0 find v(pad) at=$&rise_start > /dev/null

let middle = (fall_v0 + rise_v0) / 2
meas tran fall_cross when v(pad)=$&middle fall=1 td=$&fall_start > /dev/null
meas tran rise_cross when v(pad)=$&middle rise=1 td=$&rise_start > /dev/null
let fall_end = fall_cross + ui
let rise_end = rise_cross + ui
meas tran fall_v1 find v(pad) at=$&fall_end > /dev/null
meas tran rise_v1 find v(pad) at=$&rise_end > /dev/null

let fall_80 = fall_v0 + 0.2 * (fall_v1 - fall_v0)
let fall_20 = fall_v0 + 0.8 * (fall_v1 - fall_v0)
let rise_20 = rise_v0 + 0.2 * (rise_v1 - rise_v0)
let rise_80 = rise_v0 + 0.8 * (rise_v1 - rise_v0)
meas tran fall_t80 when v(pad)=$&fall_80 fall=1 td=$&fall_start > /dev/null
meas tran fall_t20 when v(pad)=$&fall_20 fall=1 td=$&fall_start > /dev/null
meas tran rise_t20 when v(pad)=$&rise_20 rise=1 td=$&rise_start > /dev/null
meas tran rise_t80 when v(pad)=$&rise_80 rise=1 td=$&rise_start > /dev/null

let dram_fall_2080_ps = (fall_t20 - fall_t80) * 1e12
let dram_rise_2080_ps = (rise_t80 - rise_t20) * 1e12
compose edges values $&dram_rise_2080_ps $&dram_fall_2080_ps
let dram_edge_2080_ps = vecmax(edges)
print dram_edge_2080_ps dram_rise_2080_ps dram_fall_2080_ps

op
let dram_low_v = v(pad)
print dram_low_v
.endc
.end
