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

* selection latch, transparent while en is high. the stored pair is light, so that it flips
* within the short opening between two late pulses 0.6 ui apart at ss, and separate drivers
* take the event gates' load
.subckt gated_ring_latch d en enb q qb vdd vss
Ntn d en m vss nmos_lvt l=20n nfin=3 $ input gate
Ntp d enb m vdd pmos_lvt l=20n nfin=3 $ input gate
Xn m nb vdd vss ring_inv n=2 p=3 $ stored pair, loaded by the keeper and two inverters only
Xk nb k vdd vss ring_inv n=1 p=1
Nfn k enb m vss nmos_lvt l=20n nfin=1 $ keeper gate, weak so the input overrides it
Nfp k en m vdd pmos_lvt l=20n nfin=1 $ keeper gate
Xs nb s vdd vss ring_inv n=2 p=3
Xo nb q vdd vss ring_inv n=6 p=9 $ drives two event gates of 8 fins within a gate delay
Xob s qb vdd vss ring_inv n=6 p=9 $ drives two event gates of 8 fins within a gate delay
Cw_m m vss {wirecap*cfactor}
Cw_nb nb vss {wirecap*cfactor}
Cw_k k vss {wirecap*cfactor}
Cw_s s vss {wirecap*cfactor}
.ends gated_ring_latch

* delay cell on the ring rail, so that an event's length follows the ring's own stage delay
.subckt gated_ring_cell in out rail vdd vss
Np out in rail vdd pmos_lvt l=20n nfin=4 $ twice the nmos for equal edges at the rail voltage
Nn out in vss vss nmos_lvt l=20n nfin=2 $ the cell and its shifter set the event's length past the latch
.ends gated_ring_cell

* event of one stage: hold the due stage, force the stage before it. the late pulse in this
* stage's window sets the small latch q = nand(sb, qb), and the large nand a = nand(sb, qb) beside
* it drives the stages, so the event starts two gates after the late pulse and the latch sets within
* the shortest late pulse. one ring-rail cell after q's inverter, and its shifter, pull endb down,
* which resets the latch: the event lasts the cell's delay and three gates, a fixed share of the
* ring's stage delay whatever the late pulse's width, and a second transition 0.6 ui later runs
* its own event on the next stage while this one holds
.subckt gated_ring_event late bita bitb a ab endb rail vdd vss
Nna sb late m1 vss nmos_lvt l=20n nfin=8 $ nand3 stack, wide so that it pulls sb down within the short late pulse at ss
Nnb m1 bita m2 vss nmos_lvt l=20n nfin=8 $ nand3 stack
Nnc m2 bitb vss vss nmos_lvt l=20n nfin=8 $ nand3 stack
Npa sb late vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up, recharges sb once the late pulse ends
Npb sb bita vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Npc sb bitb vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Nqs q sb mq vss nmos_lvt l=20n nfin=4 $ latch nand stack, light so that sb sets it within a short late pulse
Nqr mq qb vss vss nmos_lvt l=20n nfin=4 $ latch nand stack
Npqs q sb vdd vdd pmos_lvt l=20n nfin=6 $ sets q as soon as sb falls
Npqr q qb vdd vdd pmos_lvt l=20n nfin=3 $ holds q once sb has risen
Xqb q endb qb vdd vss ring_nand $ reset by endb low once sb has risen
Nas a sb am vss nmos_lvt l=20n nfin=8 $ event nand stack, holds a low against the stages' gates
Nar am qb vss vss nmos_lvt l=20n nfin=8 $ event nand stack
Npas a sb vdd vdd pmos_lvt l=20n nfin=8 $ starts the event: drives 24 fins of stage gates within a gate delay
Npar a qb vdd vdd pmos_lvt l=20n nfin=8 $ holds the event until the latch resets
Xab a ab vdd vss ring_inv n=6 p=8 $ the complement for the stages' force-high devices
Xqi q qi vdd vss ring_inv n=2 p=3 $ drives the cell and the shifter's complement input
Xc1 qi c1 rail vdd vss gated_ring_cell
Xsh c1 qi endb xl vdd vss edge_shift $ endb falls when the cell rises, two gates before the event ends
Cw_sb sb vss {wirecap*cfactor}
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
Cw_q q vss {wirecap*cfactor}
Cw_mq mq vss {wirecap*cfactor}
Cw_qi qi vss {wirecap*cfactor}
Cw_am am vss {wirecap*cfactor}
Cw_qb qb vss {wirecap*cfactor}
Cw_c1 c1 vss {wirecap*cfactor}
Cw_xl xl vss {wirecap*cfactor}
.ends gated_ring_event

* window input: the ring's phase, or the next window while busy
.subckt gated_ring_pass ring next sel selb d vdd vss
Nrn ring selb d vss nmos_lvt l=20n nfin=2 $ as wide as the flop's input gate, so the reading keeps its edge
Nrp ring sel d vdd pmos_lvt l=20n nfin=2 $ pass gate of the ring's phase
Nnn next sel d vss nmos_lvt l=20n nfin=2 $ pass gate of the next window, from the latch
Nnp next selb d vdd pmos_lvt l=20n nfin=2 $ pass gate of the next window
.ends gated_ring_pass

* busy from the capture of a pulse to the end of the last event: any leg discharges the node,
* a pull-up recharges it once all are off. an event's leg opens on its end signal, two gates
* before the event itself ends, so busy falls about as the ring is released and the flops
* settle on the ring's phases before the capture of a two-bit run's second edge
.subckt gated_ring_busy capture late start e0 end0 e1 end1 e2 end2 e3 end3 busy busyb vdd vss
Nc x capture vss vss nmos_lvt l=20n nfin=6 $ sets busy within a gate of the capture, before a second pulse 0.6 ui later
Nl x late vss vss nmos_lvt l=20n nfin=4 $ bridges the capture's end to the start
Ns x start vss vss nmos_lvt l=20n nfin=4 $ bridges the late pulse's end to the event
N0 x e0 m0 vss nmos_lvt l=20n nfin=6 $ an event while its end is not yet signalled
N0e m0 end0 vss vss nmos_lvt l=20n nfin=6
N1 x e1 m1 vss nmos_lvt l=20n nfin=6 $ an event
N1e m1 end1 vss vss nmos_lvt l=20n nfin=6
N2 x e2 m2 vss nmos_lvt l=20n nfin=6 $ an event
N2e m2 end2 vss vss nmos_lvt l=20n nfin=6
N3 x e3 m3 vss nmos_lvt l=20n nfin=6 $ an event
N3e m3 end3 vss vss nmos_lvt l=20n nfin=6
Np x vss vdd vdd pmos_lvt l=20n nfin=2 $ half of one pull-down; recharges within a gate after the last leg opens
Xb x busy vdd vss ring_inv n=4 p=6 $ drives the two pass gates' select
Xbb busy busyb vdd vss ring_inv n=4 p=6 $ drives the two pass gates' select
Cw_x x vss {wirecap*cfactor}
Cw_m0 m0 vss {wirecap*cfactor}
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
Cw_m3 m3 vss {wirecap*cfactor}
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

* the window is a gray code of two phases 1 ui apart, captured at the pulse's rising edge,
* so exactly one event is chosen even when the capture is metastable. ph0 and ph2, half a ui
* before ph1 and ph3, set the boundary between two windows (gating_far_window_ui). a pulse that
* comes while the ring is held, or before its due stage has switched, would read it early by the
* hold still to run, so while busy the flops take the window after their own last one, (not b, a)
* in gray order: from the flops, which hold it from the capture on, not from the latches, which at
* ss take it only after the late pulse
Xda ph0 fbb busy busyb da vdd vss gated_ring_pass
Xdb ph2 fa busy busyb db vdd vss gated_ring_pass
* the same load on ph4 and ph6, so the four sampling phases stay evenly spaced
Xdd4 ph4 vss busy busyb dd4 vdd vss gated_ring_pass
Xdd6 ph6 vss busy busyb dd6 vdd vss gated_ring_pass
Xdl4 dd4 dl4 vdd vss ring_inv n=1 p=1 $ the flop's master input gates
Xdl6 dd6 dl6 vdd vss ring_inv n=1 p=1 $ the flop's master input gates
Xfa da clk clkb fa fab vdd vss gated_ring_flop
Xfb db clk clkb fb fbb vdd vss gated_ring_flop

* the choice is held from the late pulse's rise until the buffered late pulse has set the stage's
* own event latch, so a capture for the next transition cannot change this one's stage, and a
* second pulse 0.6 ui after the first reaches its own stage
Xhold late start hen vdd vss ring_nor
Xholdb hen henb vdd vss ring_inv
Xha fa hen henb wa wab vdd vss gated_ring_latch
Xhb fb hen henb wb wbb vdd vss gated_ring_latch

* the late pulse buffered, so that the window flops' reading has passed the latches at ss before
* it starts an event, and so that it keeps its width into the eight event gates
Xel1 late lateb vdd vss ring_inv n=4 p=6
Xel2 lateb start vdd vss ring_inv n=10 p=14 $ drives the four event gates, the latch enables and busy

* busy from the capture, two gates after its edge so the flops have taken the ring's reading,
* until the last event's end signal
Xcd1 clk cdb vdd vss ring_inv n=2 p=3
Xcd2 cdb cd vdd vss ring_inv n=3 p=4
Xbusy cd late start a0 end0 a1 end1 a2 end2 a3 end3 busy busyb vdd vss gated_ring_busy

* events, one a stage: hold the due stage, force the stage before it
Xe0 start wa wb a0 a0b end0 rail vdd vss gated_ring_event
Xe1 start wab wb a1 a1b end1 rail vdd vss gated_ring_event
Xe2 start wab wbb a2 a2b end2 rail vdd vss gated_ring_event
Xe3 start wa wbb a3 a3b end3 rail vdd vss gated_ring_event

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
Cw_lateb lateb vss {wirecap*cfactor}
Cw_start start vss {wirecap*cfactor}
Cw_henb henb vss {wirecap*cfactor}
Cw_cdb cdb vss {wirecap*cfactor}
Cw_cd cd vss {wirecap*cfactor}
Cw_da da vss {wirecap*cfactor}
Cw_db db vss {wirecap*cfactor}
Cw_dd4 dd4 vss {wirecap*cfactor}
Cw_dd6 dd6 vss {wirecap*cfactor}
Cw_dl4 dl4 vss {wirecap*cfactor}
Cw_dl6 dl6 vss {wirecap*cfactor}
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
Cw_end0 end0 vss {wirecap*cfactor}
Cw_end1 end1 vss {wirecap*cfactor}
Cw_end2 end2 vss {wirecap*cfactor}
Cw_end3 end3 vss {wirecap*cfactor}
.ends gated_ring
