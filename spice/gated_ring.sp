* gated ring oscillator, four pseudo-differential current-starved stages
.include spice/ring_cells.sp

* window latch, transparent while en is high
.subckt gated_ring_latch d en enb q qb vdd vss
Ntn d en m vss nmos_lvt l=20n nfin=2 $ input gate, small: the window signal is strong
Ntp d enb m vdd pmos_lvt l=20n nfin=2 $ input gate
Xq m qb vdd vss ring_inv n=2 p=3
Xk qb k vdd vss ring_inv n=1 p=1
Nfn k enb m vss nmos_lvt l=20n nfin=1 $ keeper gate, weak so the input overrides it
Nfp k en m vdd pmos_lvt l=20n nfin=1 $ keeper gate
Xo qb q vdd vss ring_inv n=2 p=3
Cw_m m vss {wirecap*cfactor}
Cw_k k vss {wirecap*cfactor}
.ends gated_ring_latch

* event driver: a = pulse, own window and not the previous one, ab its complement
.subckt gated_ring_event pulse sel prevb a ab vdd vss
Nna abi pulse m1 vss nmos_lvt l=20n nfin=6 $ nand3 stack, three times the inverter
Nnb m1 sel m2 vss nmos_lvt l=20n nfin=6 $ nand3 stack
Nnc m2 prevb vss vss nmos_lvt l=20n nfin=6 $ nand3 stack
Npa abi pulse vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Npb abi sel vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Npc abi prevb vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Xa abi a vdd vss ring_inv n=6 p=8
Xi abi ai vdd vss ring_inv n=2 p=3
Xb ai ab vdd vss ring_inv n=6 p=8
Cw_abi abi vss {wirecap*cfactor}
Cw_ai ai vss {wirecap*cfactor}
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
.ends gated_ring_event

.subckt gated_ring rail pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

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

* windows, one ui each, from the forced phases one ui before the event's own
* the phase that closes a window is delayed four gates so neighbours overlap at every corner, and the tie rule picks one
Xc1a ph1 c1a vdd vss ring_inv
Xc1b c1a c1b vdd vss ring_inv
Xc1c c1b c1c vdd vss ring_inv
Xc1 c1c ph1d vdd vss ring_inv
Xc3a ph3 c3a vdd vss ring_inv
Xc3b c3a c3b vdd vss ring_inv
Xc3c c3b c3c vdd vss ring_inv
Xc3 c3c ph3d vdd vss ring_inv
Xc5a ph5 c5a vdd vss ring_inv
Xc5b c5a c5b vdd vss ring_inv
Xc5c c5b c5c vdd vss ring_inv
Xc5 c5c ph5d vdd vss ring_inv
Xc7a ph7 c7a vdd vss ring_inv
Xc7b c7a c7b vdd vss ring_inv
Xc7c c7b c7c vdd vss ring_inv
Xc7 c7c ph7d vdd vss ring_inv
Xw0 ph3 ph1d w0b vdd vss ring_nand
Xw1 ph5 ph3d w1b vdd vss ring_nand
Xw2 ph7 ph5d w2b vdd vss ring_nand
Xw3 ph1 ph7d w3b vdd vss ring_nand
Xwi0 w0b w0 vdd vss ring_inv
Xwi1 w1b w1 vdd vss ring_inv
Xwi2 w2b w2 vdd vss ring_inv
Xwi3 w3b w3 vdd vss ring_inv

* late pulse for the events, latches closed from pulse start to late pulse end
Xd1 pulse pd1 vdd vss ring_inv
Xd2 pd1 pd2 vdd vss ring_inv
Xd3 pd2 pd3 vdd vss ring_inv
Xd4 pd3 pd4 vdd vss ring_inv
Xd5 pd4 pd5 vdd vss ring_inv
Xd6 pd5 late vdd vss ring_inv n=4 p=6
Xen pulse late en vdd vss ring_nor
Xenb en enb vdd vss ring_inv
Xk0 w0 en enb sel0 sel0b vdd vss gated_ring_latch
Xk1 w1 en enb sel1 sel1b vdd vss gated_ring_latch
Xk2 w2 en enb sel2 sel2b vdd vss gated_ring_latch
Xk3 w3 en enb sel3 sel3b vdd vss gated_ring_latch

* events: hold the due stage, force the stage before it; a tie goes to the earlier window
Xe0 late sel0 sel3b a0 a0b vdd vss gated_ring_event
Xe1 late sel1 sel0b a1 a1b vdd vss gated_ring_event
Xe2 late sel2 sel1b a2 a2b vdd vss gated_ring_event
Xe3 late sel3 sel2b a3 a3b vdd vss gated_ring_event

Cw_s1p s1p vss {wirecap*cfactor}
Cw_s1n s1n vss {wirecap*cfactor}
Cw_s2p s2p vss {wirecap*cfactor}
Cw_s2n s2n vss {wirecap*cfactor}
Cw_s3p s3p vss {wirecap*cfactor}
Cw_s3n s3n vss {wirecap*cfactor}
Cw_s4p s4p vss {wirecap*cfactor}
Cw_s4n s4n vss {wirecap*cfactor}
Cw_c1a c1a vss {wirecap*cfactor}
Cw_c1b c1b vss {wirecap*cfactor}
Cw_c1c c1c vss {wirecap*cfactor}
Cw_c3a c3a vss {wirecap*cfactor}
Cw_c3b c3b vss {wirecap*cfactor}
Cw_c3c c3c vss {wirecap*cfactor}
Cw_c5a c5a vss {wirecap*cfactor}
Cw_c5b c5b vss {wirecap*cfactor}
Cw_c5c c5c vss {wirecap*cfactor}
Cw_c7a c7a vss {wirecap*cfactor}
Cw_c7b c7b vss {wirecap*cfactor}
Cw_c7c c7c vss {wirecap*cfactor}
Cw_ph1d ph1d vss {wirecap*cfactor}
Cw_ph3d ph3d vss {wirecap*cfactor}
Cw_ph5d ph5d vss {wirecap*cfactor}
Cw_ph7d ph7d vss {wirecap*cfactor}
Cw_w0b w0b vss {wirecap*cfactor}
Cw_w1b w1b vss {wirecap*cfactor}
Cw_w2b w2b vss {wirecap*cfactor}
Cw_w3b w3b vss {wirecap*cfactor}
Cw_w0 w0 vss {wirecap*cfactor}
Cw_w1 w1 vss {wirecap*cfactor}
Cw_w2 w2 vss {wirecap*cfactor}
Cw_w3 w3 vss {wirecap*cfactor}
Cw_pd1 pd1 vss {wirecap*cfactor}
Cw_pd2 pd2 vss {wirecap*cfactor}
Cw_pd3 pd3 vss {wirecap*cfactor}
Cw_pd4 pd4 vss {wirecap*cfactor}
Cw_pd5 pd5 vss {wirecap*cfactor}
Cw_late late vss {wirecap*cfactor}
Cw_en en vss {wirecap*cfactor}
Cw_enb enb vss {wirecap*cfactor}
Cw_sel0 sel0 vss {wirecap*cfactor}
Cw_sel1 sel1 vss {wirecap*cfactor}
Cw_sel2 sel2 vss {wirecap*cfactor}
Cw_sel3 sel3 vss {wirecap*cfactor}
Cw_sel0b sel0b vss {wirecap*cfactor}
Cw_sel1b sel1b vss {wirecap*cfactor}
Cw_sel2b sel2b vss {wirecap*cfactor}
Cw_sel3b sel3b vss {wirecap*cfactor}
Cw_a0 a0 vss {wirecap*cfactor}
Cw_a1 a1 vss {wirecap*cfactor}
Cw_a2 a2 vss {wirecap*cfactor}
Cw_a3 a3 vss {wirecap*cfactor}
Cw_a0b a0b vss {wirecap*cfactor}
Cw_a1b a1b vss {wirecap*cfactor}
Cw_a2b a2b vss {wirecap*cfactor}
Cw_a3b a3b vss {wirecap*cfactor}
.ends gated_ring
