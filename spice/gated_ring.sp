* gated ring oscillator, four pseudo-differential current-starved stages
.include spice/ring_cells.sp

* window flop, captures at the rising edge of clk
.subckt gated_ring_flop d clk clkb q qb vdd vss
Nmn d clkb m vss nmos_lvt l=20n nfin=2 $ master input gate, open while clk is low
Nmp d clk m vdd pmos_lvt l=20n nfin=2 $ master input gate
Xm m mb vdd vss ring_inv n=3 p=4 $ drives the slave through a clock of 0.25 ui at ss
Xmk mb mk vdd vss ring_inv n=1 p=1
Nmkn mk clk m vss nmos_lvt l=20n nfin=1 $ master keeper gate, weak so the input overrides it
Nmkp mk clkb m vdd pmos_lvt l=20n nfin=1 $ master keeper gate
Nsn mb clk s vss nmos_lvt l=20n nfin=4 $ slave input gate, open while clk is high, wide so the short clock of the slow corner sets it
Nsp mb clkb s vdd pmos_lvt l=20n nfin=4 $ slave input gate
Xs s q vdd vss ring_inv n=3 p=4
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
Ntn d en m vss nmos_lvt l=20n nfin=3 $ input gate, passes a window that comes 0.3 ui before the next event
Ntp d enb m vdd pmos_lvt l=20n nfin=3 $ input gate
Xq m qb vdd vss ring_inv n=4 p=6 $ drives two event gates and the next window's pass gate
Xk qb k vdd vss ring_inv n=1 p=1
Nfn k enb m vss nmos_lvt l=20n nfin=1 $ keeper gate, weak so the input overrides it
Nfp k en m vdd pmos_lvt l=20n nfin=1 $ keeper gate
Xo qb q vdd vss ring_inv n=4 p=6 $ drives two event gates and the next window's pass gate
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

* window input: the ring's phase, or the next window while busy
.subckt gated_ring_pass ring next sel selb d vdd vss
Nrn ring selb d vss nmos_lvt l=20n nfin=2 $ as wide as the flop's input gate, so the reading keeps its edge
Nrp ring sel d vdd pmos_lvt l=20n nfin=2 $ pass gate of the ring's phase
Nnn next sel d vss nmos_lvt l=20n nfin=2 $ pass gate of the next window, from the latch
Nnp next selb d vdd pmos_lvt l=20n nfin=2 $ pass gate of the next window
.ends gated_ring_pass

* busy from the capture of a pulse to past the end of its event: any of the three discharges
* the node, a weak pull-up recharges it once all are low
.subckt gated_ring_busy capture late event busy busyb vdd vss
Nc x capture vss vss nmos_lvt l=20n nfin=6 $ sets busy within a gate of the capture, before a second pulse 0.6 ui later
Nl x late vss vss nmos_lvt l=20n nfin=6 $ bridges the gap between the capture and the event
Ne x event vss vss nmos_lvt l=20n nfin=6 $ holds busy through the event
Np x vss vdd vdd pmos_lvt l=40n nfin=1 $ long and weak, recharges the node after the event
Cx x vss {1.4f*cfactor} $ with the pull-up, holds busy 0.5 ui past the event at tt and 0.9 ui at ss
Xb x busy vdd vss ring_inv n=2 p=3
Xbb busy busyb vdd vss ring_inv n=2 p=3
.ends gated_ring_busy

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

* capture clock, sized so that the short pulse of the slow corner still makes a full clock
Xclkb pulse clkb vdd vss ring_inv n=4 p=6
Xclk clkb clk vdd vss ring_inv n=6 p=9

* the window is a gray code of two forced phases, captured at the pulse's rising edge,
* so exactly one event is chosen even when the capture is metastable. a pulse that comes
* while the ring is held, or before its due stage has switched, would read it early by the
* hold still to run, so while busy the flops take the window after the one in progress,
* (not b, a) in gray order
Xda ph1 wbb busy busyb da vdd vss gated_ring_pass
Xdb ph3 wa busy busyb db vdd vss gated_ring_pass
Xfa da clk clkb fa fab vdd vss gated_ring_flop
Xfb db clk clkb fb fbb vdd vss gated_ring_flop

* the choice is held through the event only, so a capture for the next transition cannot cut
* into the event of this one, and a second pulse 0.6 ui after the first still reaches its event
Xhold event hen vdd vss ring_inv
Xholdb hen henb vdd vss ring_inv
Xha fa hen henb wa wab vdd vss gated_ring_latch
Xhb fb hen henb wb wbb vdd vss gated_ring_latch

* event enable, the late pulse buffered: its width is two replica cells
Xel1 late lateb vdd vss ring_inv n=4 p=6
Xel2 lateb event vdd vss ring_inv n=10 p=14 $ drives the four event gates

* busy from the capture, two gates after its edge so the flops have taken the ring's reading,
* until the window after the event reads the running ring
Xcd1 clk cdb vdd vss ring_inv n=1 p=2
Xcd2 cdb cd vdd vss ring_inv n=1 p=2
Xbusy cd late event busy busyb vdd vss gated_ring_busy

* events: hold the due stage, force the stage before it
Xe0 event wa wb a0 a0b vdd vss gated_ring_event
Xe1 event wab wb a1 a1b vdd vss gated_ring_event
Xe2 event wab wbb a2 a2b vdd vss gated_ring_event
Xe3 event wa wbb a3 a3b vdd vss gated_ring_event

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
Cw_event event vss {wirecap*cfactor}
Cw_cdb cdb vss {wirecap*cfactor}
Cw_cd cd vss {wirecap*cfactor}
Cw_da da vss {wirecap*cfactor}
Cw_db db vss {wirecap*cfactor}
Cw_busy busy vss {wirecap*cfactor}
Cw_busyb busyb vss {wirecap*cfactor}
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
