* edge detector: two complementary inverter chains on the replica rail, xor of taps two cells apart
.include spice/ring_cells.sp

* delay cell, a ring inverter without the latch so that it passes a 0.6 ui bit
.subckt edge_cell in out replica vdd vss
Np out in replica vdd pmos_lvt l=20n nfin=6 $ twice the nmos for equal edges at the rail voltage
Nn out in vss vss nmos_lvt l=20n nfin=3 $ with the 0.19 ff load and its shifter sets 1/8 ui per cell on a locked rail
Cload out vss {0.19f*cfactor} $ about a sixth of the node with the shifter on it, so the cell follows cfactor as the ring's load does
.ends edge_cell

* first cell of a chain, driven at full swing
.subckt edge_entry in out replica vdd vss
Np out in replica vdd pmos_lvt l=20n nfin=4 $ a 0.44 v gate against the nmos's 0.7 v, four to one keeps the high and low times of a bit within 0.05 ui
Nn out in vss vss nmos_lvt l=20n nfin=1 $ full gate drive from the vdd-level input
Cload out vss {0.25f*cfactor} $ same node load as the cells
.ends edge_entry

* one half of the keeper that holds the chain inputs complementary
.subckt edge_keeper a y replica vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1 $ weak against the entry cell, aligns the chain inputs without holding them
Np y a replica vdd pmos_lvt l=20n nfin=1 $ a quarter of the entry pull-up, the same aim
.ends edge_keeper

* xor of a start pair (a, ab) and a later pair (b, bb); the start inputs sit next to the
* output and the supply in mirrored stacks, so both edge directions switch like devices.
* the pull-down is the exact complement of the pull-up, so a pulse ends on the later pair's
* edge and never waits for the start pair's other output
.subckt edge_xor a ab b bb y vdd vss
Npa1 ua ab vdd vdd pmos_lvt l=20n nfin=4 $ rising data, wide so the pulse starts within a few ps
Npa2 y b ua vdd pmos_lvt l=20n nfin=4 $ rising data, stacked
Npb1 ub a vdd vdd pmos_lvt l=20n nfin=4 $ falling data, mirror of npa1
Npb2 y bb ub vdd pmos_lvt l=20n nfin=4 $ falling data, stacked
Nna1 y ab dn vss nmos_lvt l=20n nfin=4 $ off only while the rising-data pull-up conducts, as wide as the pull-up so a pulse ends as fast as it starts
Nnb1 y b dn vss nmos_lvt l=20n nfin=4 $ ends a rising-data pulse without waiting for ab
Nna2 dn a vss vss nmos_lvt l=20n nfin=4 $ off only while the falling-data pull-up conducts
Nnb2 dn bb vss vss nmos_lvt l=20n nfin=4 $ ends a falling-data pulse without waiting for a
Cw_ua ua vss {wirecap*cfactor}
Cw_ub ub vss {wirecap*cfactor}
Cw_dn dn vss {wirecap*cfactor}
.ends edge_xor

.subckt edge_detector data replica gate_en pulse late vdd vss

* replica rail decoupling
Cdecap replica vss {1p*cfactor} $ each transition draws about 3 fc from the rail; 1 pf halves the replica ripple, 27 to 14 mv at tt

* chain inputs, the b side one inverter later; the keeper pulls the two entries back together
Xia data xa vdd vss ring_inv n=2 p=3
Xib data xb1 vdd vss ring_inv n=2 p=3
Xib2 xb1 xb vdd vss ring_inv n=1 p=2
Xa0 xa a0 replica vdd vss edge_entry
Xb0 xb b0 replica vdd vss edge_entry
Xka a0 b0 replica vdd vss edge_keeper
Xkb b0 a0 replica vdd vss edge_keeper

* chains, a(k) carries the data at even k and b(k) at odd k
Xa1 a0 a1 replica vdd vss edge_cell
Xa2 a1 a2 replica vdd vss edge_cell
Xa3 a2 a3 replica vdd vss edge_cell
Xa4 a3 a4 replica vdd vss edge_cell
Xa5 a4 a5 replica vdd vss edge_cell
Xa6 a5 a6 replica vdd vss edge_cell
Xa7 a6 a7 replica vdd vss edge_cell
Xa8 a7 a8 replica vdd vss edge_cell
Xb1 b0 b1 replica vdd vss edge_cell
Xb2 b1 b2 replica vdd vss edge_cell
Xb3 b2 b3 replica vdd vss edge_cell
Xb4 b3 b4 replica vdd vss edge_cell
Xb5 b4 b5 replica vdd vss edge_cell
Xb6 b5 b6 replica vdd vss edge_cell
Xb7 b6 b7 replica vdd vss edge_cell
Xb8 b7 b8 replica vdd vss edge_cell

* a shifter on every cell, the untapped ones as loads, so that all cells keep one delay
Xs1 a1 b1 sa1 sb1 vdd vss edge_shift
Xs2 a2 b2 sa2 sb2 vdd vss edge_shift
Xs3 a3 b3 sa3 sb3 vdd vss edge_shift
Xs4 a4 b4 sa4 sb4 vdd vss edge_shift
Xs5 a5 b5 sa5 sb5 vdd vss edge_shift
Xs6 a6 b6 sa6 sb6 vdd vss edge_shift
Xs7 a7 b7 sa7 sb7 vdd vss edge_shift

* a pulse ends on the first falling output of the later pair, inverted
Xe3a sa3 ea3 vdd vss ring_inv n=2 p=3
Xe3b sb3 eb3 vdd vss ring_inv n=2 p=3
Xe7a sa7 ea7 vdd vss ring_inv n=2 p=3
Xe7b sb7 eb7 vdd vss ring_inv n=2 p=3

* pulse from cells 1 and 3, late from cells 5 and 7: four cells, one ring stage, later.
* both taps of each pair have the same parity, so rise-fall asymmetry of the entry cancels
Xpx sa1 sb1 eb3 ea3 px vdd vss edge_xor
Xlx sa5 sb5 eb7 ea7 lx vdd vss edge_xor
Xpg px gate_en pg vdd vss ring_nand
Xlg lx gate_en lg vdd vss ring_nand
Xpd pg pulse vdd vss ring_inv n=6 p=8
Xld lg late vdd vss ring_inv n=6 p=8
Ndn vss pulse vss vss nmos_lvt l=20n nfin=2 $ gate load matching the window latch enable's nor on late, so both outputs have one delay
Ndp vdd pulse vdd vdd pmos_lvt l=20n nfin=6 $ gate load matching the nor's pmos on late

Cw_xa xa vss {wirecap*cfactor}
Cw_xb1 xb1 vss {wirecap*cfactor}
Cw_xb xb vss {wirecap*cfactor}
Cw_a0 a0 vss {wirecap*cfactor}
Cw_a1 a1 vss {wirecap*cfactor}
Cw_a2 a2 vss {wirecap*cfactor}
Cw_a3 a3 vss {wirecap*cfactor}
Cw_a4 a4 vss {wirecap*cfactor}
Cw_a5 a5 vss {wirecap*cfactor}
Cw_a6 a6 vss {wirecap*cfactor}
Cw_a7 a7 vss {wirecap*cfactor}
Cw_a8 a8 vss {wirecap*cfactor}
Cw_b0 b0 vss {wirecap*cfactor}
Cw_b1 b1 vss {wirecap*cfactor}
Cw_b2 b2 vss {wirecap*cfactor}
Cw_b3 b3 vss {wirecap*cfactor}
Cw_b4 b4 vss {wirecap*cfactor}
Cw_b5 b5 vss {wirecap*cfactor}
Cw_b6 b6 vss {wirecap*cfactor}
Cw_b7 b7 vss {wirecap*cfactor}
Cw_b8 b8 vss {wirecap*cfactor}
Cw_sa1 sa1 vss {wirecap*cfactor}
Cw_sa2 sa2 vss {wirecap*cfactor}
Cw_sa3 sa3 vss {wirecap*cfactor}
Cw_sa4 sa4 vss {wirecap*cfactor}
Cw_sa5 sa5 vss {wirecap*cfactor}
Cw_sa6 sa6 vss {wirecap*cfactor}
Cw_sa7 sa7 vss {wirecap*cfactor}
Cw_sb1 sb1 vss {wirecap*cfactor}
Cw_sb2 sb2 vss {wirecap*cfactor}
Cw_sb3 sb3 vss {wirecap*cfactor}
Cw_sb4 sb4 vss {wirecap*cfactor}
Cw_sb5 sb5 vss {wirecap*cfactor}
Cw_sb6 sb6 vss {wirecap*cfactor}
Cw_sb7 sb7 vss {wirecap*cfactor}
Cw_ea3 ea3 vss {wirecap*cfactor}
Cw_eb3 eb3 vss {wirecap*cfactor}
Cw_ea7 ea7 vss {wirecap*cfactor}
Cw_eb7 eb7 vss {wirecap*cfactor}
Cw_px px vss {wirecap*cfactor}
Cw_lx lx vss {wirecap*cfactor}
Cw_pg pg vss {wirecap*cfactor}
Cw_lg lg vss {wirecap*cfactor}
.ends edge_detector
