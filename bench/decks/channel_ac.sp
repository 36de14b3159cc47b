channel s21 between 50 ohm ports
.include bench/models/channel.sp

vsource source 0 dc 0 ac 1
rsource source near 50
xchannel near far 0 channel
rload far 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 2001 0 100g
let s21 = 2 * v(far)
wrdata channel_ac.txt real(s21) imag(s21)
.endc
.end
