* edge detector: xor of two replica ring stages, one stage delay apart
.include spice/ring_cells.sp

.subckt edge_detector data replica gate_en pulse vdd vss

* complementary data for the first stage
Xdn data dn vdd vss ring_inv n=4 p=6
Xdb data db vdd vss ring_inv n=2 p=3
Xdp db dp vdd vss ring_inv n=4 p=6

* replica stages on the replica rail, the first shapes data like a ring node
Xr0 dp dn r0p r0n vss vdd vss vdd replica vdd vss ring_stage
Xr1 r0n r0p r1p r1n vss vdd vss vdd replica vdd vss ring_stage
Xr2 r1n r1p r2p r2n vss vdd vss vdd replica vdd vss ring_stage
Xr3 r2n r2p r3p r3n vss vdd vss vdd replica vdd vss ring_stage

* the same level shifters as the ring, so both xor inputs see equal delays
Xl0 r0p r0n l0p l0n vdd vss ring_shift
Xl1 r1p r1n l1p l1n vdd vss ring_shift
Xl2 r2p r2n l2p l2n vdd vss ring_shift
Xl3 r3p r3n l3p l3n vdd vss ring_shift

* stage 1 is inverted, so equal shifted outputs mean an edge between them
Npa1 xu1 l1p vdd vdd pmos_lvt l=20n nfin=4 $ aoi22 pull-up, both branches alike
Npa2 xu1 l2n vdd vdd pmos_lvt l=20n nfin=4 $ aoi22 pull-up
Npb1 x l1n xu1 vdd pmos_lvt l=20n nfin=4 $ aoi22 pull-up
Npb2 x l2p xu1 vdd pmos_lvt l=20n nfin=4 $ aoi22 pull-up
Nna1 x l1p xd1 vss nmos_lvt l=20n nfin=3 $ aoi22 pull-down, stacked pair
Nna2 xd1 l2n vss vss nmos_lvt l=20n nfin=3 $ aoi22 pull-down
Nnb1 x l1n xd2 vss nmos_lvt l=20n nfin=3 $ aoi22 pull-down, complementary pair
Nnb2 xd2 l2p vss vss nmos_lvt l=20n nfin=3 $ aoi22 pull-down

* enable and drive the ring's latches and events
Xen x gate_en pb vdd vss ring_nand
Xo pb pulse vdd vss ring_inv n=6 p=8

Cw_dn dn vss {wirecap*cfactor}
Cw_db db vss {wirecap*cfactor}
Cw_dp dp vss {wirecap*cfactor}
Cw_r0p r0p vss {wirecap*cfactor}
Cw_r0n r0n vss {wirecap*cfactor}
Cw_r1p r1p vss {wirecap*cfactor}
Cw_r1n r1n vss {wirecap*cfactor}
Cw_r2p r2p vss {wirecap*cfactor}
Cw_r2n r2n vss {wirecap*cfactor}
Cw_r3p r3p vss {wirecap*cfactor}
Cw_r3n r3n vss {wirecap*cfactor}
Cw_l0p l0p vss {wirecap*cfactor}
Cw_l0n l0n vss {wirecap*cfactor}
Cw_l1p l1p vss {wirecap*cfactor}
Cw_l1n l1n vss {wirecap*cfactor}
Cw_l2p l2p vss {wirecap*cfactor}
Cw_l2n l2n vss {wirecap*cfactor}
Cw_l3p l3p vss {wirecap*cfactor}
Cw_l3n l3n vss {wirecap*cfactor}
Cw_xu1 xu1 vss {wirecap*cfactor}
Cw_xd1 xd1 vss {wirecap*cfactor}
Cw_xd2 xd2 vss {wirecap*cfactor}
Cw_x x vss {wirecap*cfactor}
Cw_pb pb vss {wirecap*cfactor}
.ends edge_detector
