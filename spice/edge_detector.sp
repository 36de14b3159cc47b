* edge detector: xor of two replica ring stages, one stage delay apart
.include spice/ring_cells.sp

.subckt edge_detector data replica gate_en pulse late vdd vss

* complementary data for the first stage
Xdn data dn vdd vss ring_inv n=4 p=6
Xdb data db vdd vss ring_inv n=2 p=3
Xdp db dp vdd vss ring_inv n=4 p=6

* replica stages on the replica rail, the first shapes data like a ring node, the last is a load
Xr0 dp dn r0p r0n vss vdd vss vdd replica vdd vss ring_stage
Xr1 r0n r0p r1p r1n vss vdd vss vdd replica vdd vss ring_stage
Xr2 r1n r1p r2p r2n vss vdd vss vdd replica vdd vss ring_stage
Xr3 r2n r2p r3p r3n vss vdd vss vdd replica vdd vss ring_stage
Xr4 r3n r3p r4p r4n vss vdd vss vdd replica vdd vss ring_stage

* the same level shifters as the ring, so both xor inputs see equal delays
Xl0 r0p r0n l0p l0n vdd vss ring_shift
Xl1 r1p r1n l1p l1n vdd vss ring_shift
Xl2 r2p r2n l2p l2n vdd vss ring_shift
Xl3 r3p r3n l3p l3n vdd vss ring_shift

* pulse from stage 1 leaving a level until stage 2 follows, one term per edge direction;
* both ends of every pulse come from falling shifter outputs, whose delay is the shorter
* and matched, so rising and falling data give the same pulse
Xj2n l2n j2n vdd vss ring_inv
Xj2p l2p j2p vdd vss ring_inv
Xt1 l1p j2n t1 vdd vss ring_nor
Xt2 l1n j2p t2 vdd vss ring_nor
Xpb t1 t2 pb vdd vss ring_nor
Xgb gate_en gb vdd vss ring_inv
Xpe pb gb pe vdd vss ring_nor
Xo1 pe po vdd vss ring_inv n=3 p=4
Xo2 po pulse vdd vss ring_inv n=6 p=8

* the same pulse one replica stage later, from stages 2 and 3, for the ring's events
Xj3p l3p j3p vdd vss ring_inv
Xj3n l3n j3n vdd vss ring_inv
Xu1 l2n j3p u1 vdd vss ring_nor
Xu2 l2p j3n u2 vdd vss ring_nor
Xlb u1 u2 lb vdd vss ring_nor
Xle lb gb le vdd vss ring_nor
Xq1 le lo vdd vss ring_inv n=3 p=4
Xq2 lo late vdd vss ring_inv n=6 p=8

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
Cw_r4p r4p vss {wirecap*cfactor}
Cw_r4n r4n vss {wirecap*cfactor}
Cw_l0p l0p vss {wirecap*cfactor}
Cw_l0n l0n vss {wirecap*cfactor}
Cw_l1p l1p vss {wirecap*cfactor}
Cw_l1n l1n vss {wirecap*cfactor}
Cw_l2p l2p vss {wirecap*cfactor}
Cw_l2n l2n vss {wirecap*cfactor}
Cw_l3p l3p vss {wirecap*cfactor}
Cw_l3n l3n vss {wirecap*cfactor}
Cw_j2n j2n vss {wirecap*cfactor}
Cw_j2p j2p vss {wirecap*cfactor}
Cw_t1 t1 vss {wirecap*cfactor}
Cw_t2 t2 vss {wirecap*cfactor}
Cw_pb pb vss {wirecap*cfactor}
Cw_gb gb vss {wirecap*cfactor}
Cw_pe pe vss {wirecap*cfactor}
Cw_po po vss {wirecap*cfactor}
Cw_j3p j3p vss {wirecap*cfactor}
Cw_j3n j3n vss {wirecap*cfactor}
Cw_u1 u1 vss {wirecap*cfactor}
Cw_u2 u2 vss {wirecap*cfactor}
Cw_lb lb vss {wirecap*cfactor}
Cw_le le vss {wirecap*cfactor}
Cw_lo lo vss {wirecap*cfactor}
.ends edge_detector
