* gated ring oscillator, four pseudo-differential current-starved stages
.include spice/ring_cells.sp

* window flop, captures at the rising edge of clk
.subckt gated_ring_flop d clk clkb q qb vdd vss
Nmn d clkb m vss nmos_lvt l=20n nfin=2 $ master input gate, open while clk is low
Nmp d clk m vdd pmos_lvt l=20n nfin=2 $ master input gate
Xm m mb vdd vss ring_inv n=2 p=3
Xmk mb mk vdd vss ring_inv n=1 p=1
Nmkn mk clk m vss nmos_lvt l=20n nfin=1 $ master keeper gate, weak so the input overrides it
Nmkp mk clkb m vdd pmos_lvt l=20n nfin=1 $ master keeper gate
Nsn mb clk s vss nmos_lvt l=20n nfin=2 $ slave input gate, open while clk is high
Nsp mb clkb s vdd pmos_lvt l=20n nfin=2 $ slave input gate
Xs s q vdd vss ring_inv n=2 p=3
Xsk q sk vdd vss ring_inv n=1 p=1
Nskn sk clkb s vss nmos_lvt l=20n nfin=1 $ slave keeper gate
Nskp sk clk s vdd pmos_lvt l=20n nfin=1 $ slave keeper gate
Xqb q qb vdd vss ring_inv n=2 p=3
Cw_m m vss {wirecap*cfactor}
Cw_mb mb vss {wirecap*cfactor}
Cw_mk mk vss {wirecap*cfactor}
Cw_s s vss {wirecap*cfactor}
Cw_sk sk vss {wirecap*cfactor}
.ends gated_ring_flop

* selection latch, transparent while en is high
.subckt gated_ring_latch d en enb q qb vdd vss
Ntn d en m vss nmos_lvt l=20n nfin=2 $ input gate, small: the flop output is strong
Ntp d enb m vdd pmos_lvt l=20n nfin=2 $ input gate
Xq m qb vdd vss ring_inv n=2 p=3
Xk qb k vdd vss ring_inv n=1 p=1
Nfn k enb m vss nmos_lvt l=20n nfin=1 $ keeper gate, weak so the input overrides it
Nfp k en m vdd pmos_lvt l=20n nfin=1 $ keeper gate
Xo qb q vdd vss ring_inv n=2 p=3
Cw_m m vss {wirecap*cfactor}
Cw_k k vss {wirecap*cfactor}
.ends gated_ring_latch

* event driver: a = late pulse and both window bits, ab its complement
.subckt gated_ring_event late bita bitb a ab vdd vss
Nna abi late m1 vss nmos_lvt l=20n nfin=6 $ nand3 stack, three times the inverter
Nnb m1 bita m2 vss nmos_lvt l=20n nfin=6 $ nand3 stack
Nnc m2 bitb vss vss nmos_lvt l=20n nfin=6 $ nand3 stack
Npa abi late vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Npb abi bita vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Npc abi bitb vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Xa abi a vdd vss ring_inv n=6 p=8
Xi abi ai vdd vss ring_inv n=2 p=3
Xb ai ab vdd vss ring_inv n=6 p=8
Cw_abi abi vss {wirecap*cfactor}
Cw_ai ai vss {wirecap*cfactor}
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
.ends gated_ring_event

.subckt gated_ring rail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* rail decoupling
Cdecap rail vss {1p*cfactor} $ a hold or force changes the ring's draw for part of a ui; 1 pf keeps the rail within a few mv

* ring, phase k at k/2 ui
Xs1 s4p s4n s1p s1n a0 a2b a2 a0b rail vdd vss ring_stage
Xs2 s1n s1p s2p s2n a1 a3b a3 a1b rail vdd vss ring_stage
Xs3 s2n s2p s3p s3n a1 a3b a3 a1b rail vdd vss ring_stage
Xs4 s3n s3p s4p s4n a2 a0b a0 a2b rail vdd vss ring_stage

* phases at vdd
Xl1 s1p s1n ph0 ph4 vdd vss ring_shift
Xl2 s2p s2n ph5 ph1 vdd vss ring_shift
Xl3 s3p s3n ph2 ph6 vdd vss ring_shift
Xl4 s4p s4n ph7 ph3 vdd vss ring_shift

* the window is a gray code of two forced phases, captured at the pulse's rising edge,
* so exactly one event is chosen even when the capture is metastable
Xclkb pulse clkb vdd vss ring_inv
Xclk clkb clk vdd vss ring_inv n=4 p=6
Xfa ph1 clk clkb fa fab vdd vss gated_ring_flop
Xfb ph3 clk clkb fb fbb vdd vss gated_ring_flop

* the choice is held from the late pulse to the end of the event, so a capture for
* the next transition, one ui later, cannot cut into the event of this one
Xhold late evl hen vdd vss ring_nor
Xholdb hen henb vdd vss ring_inv
Xha fa hen henb wa wab vdd vss gated_ring_latch
Xhb fb hen henb wb wbb vdd vss gated_ring_latch

Xel1 late lateb vdd vss ring_inv
Xel2 lateb evl vdd vss ring_inv n=6 p=8 $ drives the four event gates

* events: hold the due stage, force the stage before it. the released sampling clock
* comes about 1 ui after the event ends, so with 1 ui between transitions the next
* capture reads the ring released or at the phase where it was held, both the same
Xe0 evl wa wb a0 a0b vdd vss gated_ring_event
Xe1 evl wab wb a1 a1b vdd vss gated_ring_event
Xe2 evl wab wbb a2 a2b vdd vss gated_ring_event
Xe3 evl wa wbb a3 a3b vdd vss gated_ring_event

Cw_s1p s1p vss {wirecap*cfactor}
Cw_s1n s1n vss {wirecap*cfactor}
Cw_s2p s2p vss {wirecap*cfactor}
Cw_s2n s2n vss {wirecap*cfactor}
Cw_s3p s3p vss {wirecap*cfactor}
Cw_s3n s3n vss {wirecap*cfactor}
Cw_s4p s4p vss {wirecap*cfactor}
Cw_s4n s4n vss {wirecap*cfactor}
Cw_clk clk vss {wirecap*cfactor}
Cw_clkb clkb vss {wirecap*cfactor}
Cw_fa fa vss {wirecap*cfactor}
Cw_fab fab vss {wirecap*cfactor}
Cw_fb fb vss {wirecap*cfactor}
Cw_fbb fbb vss {wirecap*cfactor}
Cw_hen hen vss {wirecap*cfactor}
Cw_henb henb vss {wirecap*cfactor}
Cw_lateb lateb vss {wirecap*cfactor}
Cw_evl evl vss {wirecap*cfactor}
Cw_wa wa vss {wirecap*cfactor}
Cw_wab wab vss {wirecap*cfactor}
Cw_wb wb vss {wirecap*cfactor}
Cw_wbb wbb vss {wirecap*cfactor}
Cw_a0 a0 vss {wirecap*cfactor}
Cw_a1 a1 vss {wirecap*cfactor}
Cw_a2 a2 vss {wirecap*cfactor}
Cw_a3 a3 vss {wirecap*cfactor}
Cw_a0b a0b vss {wirecap*cfactor}
Cw_a1b a1b vss {wirecap*cfactor}
Cw_a2b a2b vss {wirecap*cfactor}
Cw_a3b a3b vss {wirecap*cfactor}
.ends gated_ring
