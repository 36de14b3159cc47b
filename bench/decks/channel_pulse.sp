channel pulse response between 50 ohm ports
.include bench/models/channel.sp

* 1 UI pulse with linear 20-80% edges of 18 ps, which must stay the pulse of
* model.channel.pulse_source (bench/channel_check.py compares them)
.param ui=71.428571p edge=18p start=50p
.param ramp={edge/0.6}
vsource source 0 pwl(0 0 {start} 0 {start+ramp} 1 {start+ui} 1 {start+ui+ramp} 0)
rsource source near 50
xchannel near far 0 channel
rload far 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.2p 4n 0 0.5p
wrdata channel_pulse.txt v(far) v(source)
.endc
.end
