* per-phase delay trim, half-ui select and sampling clock buffers

* ring half stage, same devices and load as in the ring
.subckt clock_trim_half in out x yb rail vdd vss
Npin up in rail vdd pmos_lvt l=20n nfin=6 $ ring copy, sets the slew with the rail current
Npcut out x up vdd pmos_lvt l=20n nfin=8 $ ring copy, cut device held on
Nnin out in dn vss nmos_lvt l=20n nfin=6 $ ring copy, matches the pull-up at the rail voltage
Nncut dn yb vss vss nmos_lvt l=20n nfin=8 $ ring copy, cut device held on
Nnforce out x vss vss nmos_lvt l=20n nfin=4 $ ring copy, force device held off
Npforce out yb rail vdd pmos_lvt l=20n nfin=6 $ ring copy, force device held off
Cload out vss {1.5f*cfactor} $ ring copy, 0.5 ui per stage at the locked rail
Cw_up up vss {wirecap*cfactor}
Cw_dn dn vss {wirecap*cfactor}
.ends clock_trim_half

.subckt clock_trim_stage inp inn outp outn rail vdd vss
Xp inn outp vss vdd rail vdd vss clock_trim_half
Xn inp outn vss vdd rail vdd vss clock_trim_half
Nlatnp outp outn vss vss nmos_lvt l=20n nfin=3 $ ring copy, weak latch
Nlatpp outp outn rail vdd pmos_lvt l=20n nfin=3 $ ring copy, weak latch
Nlatnn outn outp vss vss nmos_lvt l=20n nfin=3 $ ring copy, weak latch
Nlatpn outn outp rail vdd pmos_lvt l=20n nfin=3 $ ring copy, weak latch
.ends clock_trim_stage

* rail to vdd level shifter, a copy of the ring's
.subckt clock_trim_shift inp inn outp outn vdd vss
Nna na inp vss vss nmos_lvt l=20n nfin=6 $ ring copy, pulls down from a rail-level gate against the 1-fin pmos
Npa na inp vdd vdd pmos_lvt l=20n nfin=1 $ ring copy, weak and only partly off at a rail-level gate
Nnb nb inn vss vss nmos_lvt l=20n nfin=6 $ ring copy, mirror of nna
Npb nb inn vdd vdd pmos_lvt l=20n nfin=1 $ ring copy, mirror of npa
Nbpn outp na vss vss nmos_lvt l=20n nfin=3 $ ring copy, drives the select gates
Nbpp outp na vdd vdd pmos_lvt l=20n nfin=4 $ ring copy, pmos wider for equal edges
Nbnn outn nb vss vss nmos_lvt l=20n nfin=3 $ ring copy, mirror of nbpn
Nbnp outn nb vdd vdd pmos_lvt l=20n nfin=4 $ ring copy, mirror of nbpp
Cw_na na vss {wirecap*cfactor}
Cw_nb nb vss {wirecap*cfactor}
.ends clock_trim_shift

* switched load of m cells in parallel
.subckt clock_trim_unit node bit bitb vdd vss m=1 sw=1 cstep=0.3f
Nsn node bit cap vss nmos_lvt l=20n nfin={m*sw} $ sw fins per cell, the switch is the device share of the step
Nsp node bitb cap vdd pmos_lvt l=20n nfin={m*sw} $ as nsn, passes the top of the swing that the nmos cannot at ss
Nreset cap bitb vss vss nmos_lvt l=20n nfin={m} $ one fin per cell holds an unused cell at vss
Cstep cap vss {(cstep*m+(m-1)*wirecap)*cfactor} $ ideal share of the step, topped up by the wire load of the extra cells
Cw_cap cap vss {wirecap*cfactor}
.ends clock_trim_unit

* switched load with a gate capacitor
.subckt clock_trim_gated node bit bitb vdd vss m=2 sw=1 gate=1 cstep=0.3f
Nsn node bit cap vss nmos_lvt l=20n nfin={m*sw} $ as in clock_trim_unit
Nsp node bitb cap vdd pmos_lvt l=20n nfin={m*sw} $ as in clock_trim_unit
Nreset cap bitb vss vss nmos_lvt l=20n nfin={m} $ as in clock_trim_unit
Ngn gd cap vss vss nmos_lvt l=20n nfin={gate} $ gate fins per bit, their share lowers the step at ss and raises it at ff
Ngp gd cap vdd vdd pmos_lvt l=20n nfin={gate} $ pairs with ngn like a ring stage input
Cstep cap vss {(cstep*m+(m-1)*wirecap)*cfactor} $ as in clock_trim_unit
Cw_cap cap vss {wirecap*cfactor}
Cw_gd gd vss {wirecap*cfactor}
.ends clock_trim_gated

.subckt clock_trim_inv a y vdd vss n=2 p=3
Nn y a vss vss nmos_lvt l=20n nfin={n} $ sized per instance
Np y a vdd vdd pmos_lvt l=20n nfin={p} $ sized per instance
.ends clock_trim_inv

.subckt clock_trim_pass a y on onb vdd vss
Nn a on y vss nmos_lvt l=20n nfin=2 $ select gate, same on both branches
Np a onb y vdd pmos_lvt l=20n nfin=2 $ select gate, same on both branches
.ends clock_trim_pass

* one pseudo-differential chain serves a phase and its complement
.subckt clock_trim_chain inp inn bit0 bit1 bit2 bit3 bit0b bit1b bit2b bit3b sel selb outp outn tapp tapn trim vdd vss

* trim stage and binary loads
* switch, gate and ideal shares of each bit are balanced so the steps hold 1/32 ui at tt, ss and ff
* the fifteen steps must add up to the half-ui stage less one step within about 0.3 percent at every
* corner, or the join of the two halves or the wrap leaves the step window
Xtrim inp inn ap an trim vdd vss clock_trim_stage
Xl0p ap bit0 bit0b vdd vss clock_trim_unit m=1 cstep=0.0483f
Xl1p ap bit1 bit1b vdd vss clock_trim_gated m=1 sw=2 gate=1 cstep=0.1457f
Xl2p ap bit2 bit2b vdd vss clock_trim_gated m=2 sw=1.5 gate=2 cstep=0.192f
Xl3p ap bit3 bit3b vdd vss clock_trim_gated m=4 sw=1.5 gate=4 cstep=0.1927f
Xl0n an bit0 bit0b vdd vss clock_trim_unit m=1 cstep=0.0483f
Xl1n an bit1 bit1b vdd vss clock_trim_gated m=1 sw=2 gate=1 cstep=0.1457f
Xl2n an bit2 bit2b vdd vss clock_trim_gated m=2 sw=1.5 gate=2 cstep=0.192f
Xl3n an bit3 bit3b vdd vss clock_trim_gated m=4 sw=1.5 gate=4 cstep=0.1927f

* one restoring stage before the split, not two: every stage on this path delays a ring
* correction's arrival at the sampler by 0.5 ui, but a shifter on the trim stage's own loaded
* output leaves the operating point at ff unsolvable
Xr1 ap an r1p r1n trim vdd vss clock_trim_stage

* half-ui stage with the ring's loads
Xhalf r1p r1n hp hn trim vdd vss clock_trim_stage
Xnext hp hn np nn trim vdd vss clock_trim_stage
Nnextnp xnp np vss vss nmos_lvt l=20n nfin=6 $ next stage input, as a ring node sees it
Nnextlp xsp np vss vss nmos_lvt l=20n nfin=6 $ shifter input
Nnextpp xnp np trim vdd pmos_lvt l=20n nfin=6 $ next stage pull-up input
Nnextsp xsp np vdd vdd pmos_lvt l=20n nfin=1 $ shifter pull-up input
Nnextnn xnn nn vss vss nmos_lvt l=20n nfin=6 $ mirror of nnextnp
Nnextln xsn nn vss vss nmos_lvt l=20n nfin=6 $ mirror of nnextlp
Nnextpn xnn nn trim vdd pmos_lvt l=20n nfin=6 $ mirror of nnextpp
Nnextsn xsn nn vdd vdd pmos_lvt l=20n nfin=1 $ mirror of nnextsp
Cw_xnp xnp vss {wirecap*cfactor}
Cw_xsp xsp vss {wirecap*cfactor}
Cw_xnn xnn vss {wirecap*cfactor}
Cw_xsn xsn vss {wirecap*cfactor}

* level shifters, one per branch
Xs0 r1p r1n s0p s0n vdd vss clock_trim_shift
Xs1 hp hn s1p s1n vdd vss clock_trim_shift

* select at full swing
Xg0p s0p mp selb sel vdd vss clock_trim_pass
Xg1p s1p mp sel selb vdd vss clock_trim_pass
Xg0n s0n mn selb sel vdd vss clock_trim_pass
Xg1n s1n mn sel selb vdd vss clock_trim_pass

* clock buffers, and a tap on each clock so all four see the same load
Xbp mp mpb vdd vss clock_trim_inv n=3 p=4
Xop mpb outp vdd vss clock_trim_inv n=8 p=11
Xtp outp tapp vdd vss clock_trim_inv n=1 p=1
Xbn mn mnb vdd vss clock_trim_inv n=3 p=4
Xon mnb outn vdd vss clock_trim_inv n=8 p=11
Xtn outn tapn vdd vss clock_trim_inv n=1 p=1

Cw_ap ap vss {wirecap*cfactor}
Cw_r1p r1p vss {wirecap*cfactor}
Cw_r1n r1n vss {wirecap*cfactor}
Cw_an an vss {wirecap*cfactor}
Cw_hp hp vss {wirecap*cfactor}
Cw_hn hn vss {wirecap*cfactor}
Cw_np np vss {wirecap*cfactor}
Cw_nn nn vss {wirecap*cfactor}
Cw_s0p s0p vss {wirecap*cfactor}
Cw_s0n s0n vss {wirecap*cfactor}
Cw_s1p s1p vss {wirecap*cfactor}
Cw_s1n s1n vss {wirecap*cfactor}
Cw_mp mp vss {wirecap*cfactor}
Cw_mn mn vss {wirecap*cfactor}
Cw_mpb mpb vss {wirecap*cfactor}
Cw_mnb mnb vss {wirecap*cfactor}
.ends clock_trim_chain

.subckt clock_trim ph0 ph2 ph4 ph6 trim trim0 trim1 trim2 trim3 phase_sel clk0 clk1 clk2 clk3 clkdiv vdd vss

* code and select drivers
Xi0 trim0 bit0b vdd vss clock_trim_inv n=2 p=3
Xi1 trim1 bit1b vdd vss clock_trim_inv n=2 p=3
Xi2 trim2 bit2b vdd vss clock_trim_inv n=2 p=3
Xi3 trim3 bit3b vdd vss clock_trim_inv n=2 p=3
Xj0 bit0b bit0 vdd vss clock_trim_inv n=2 p=3
Xj1 bit1b bit1 vdd vss clock_trim_inv n=2 p=3
Xj2 bit2b bit2 vdd vss clock_trim_inv n=2 p=3
Xj3 bit3b bit3 vdd vss clock_trim_inv n=2 p=3
Xis phase_sel selb vdd vss clock_trim_inv n=2 p=3
Xjs selb sel vdd vss clock_trim_inv n=2 p=3

* clk0 and clk2 from ph0, clk1 and clk3 from ph2
Xc0 ph0 ph4 bit0 bit1 bit2 bit3 bit0b bit1b bit2b bit3b sel selb clk0 clk2 tap0 tap2 trim vdd vss clock_trim_chain
Xc1 ph2 ph6 bit0 bit1 bit2 bit3 bit0b bit1b bit2b bit3b sel selb clk1 clk3 tap1 tap3 trim vdd vss clock_trim_chain

* divider clock, a few ps behind clk0
Xdiv tap0 clkdiv vdd vss clock_trim_inv n=2 p=3

Cw_bit0 bit0 vss {wirecap*cfactor}
Cw_bit1 bit1 vss {wirecap*cfactor}
Cw_bit2 bit2 vss {wirecap*cfactor}
Cw_bit3 bit3 vss {wirecap*cfactor}
Cw_bit0b bit0b vss {wirecap*cfactor}
Cw_bit1b bit1b vss {wirecap*cfactor}
Cw_bit2b bit2b vss {wirecap*cfactor}
Cw_bit3b bit3b vss {wirecap*cfactor}
Cw_sel sel vss {wirecap*cfactor}
Cw_selb selb vss {wirecap*cfactor}
Cw_tap0 tap0 vss {wirecap*cfactor}
Cw_tap1 tap1 vss {wirecap*cfactor}
Cw_tap2 tap2 vss {wirecap*cfactor}
Cw_tap3 tap3 vss {wirecap*cfactor}
.ends clock_trim
