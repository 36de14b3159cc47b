* ring frequency dac, segmented current steering into a master ring, its rail buffered to the rings
.include spice/ring_cells.sp

.subckt ring_dac_inv a y vdd vss n=1 p=1
Nn y a vss vss nmos_lvt l=20n nfin={n} $ static logic, sized for its fan-out
Np y a vdd vdd pmos_lvt l=20n nfin={p} $ static logic, sized for its fan-out
.ends ring_dac_inv

.subckt ring_dac_nand2 a b y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=2 $ stacked pull-down, twice the inverter
Nnb mid b vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up, drives eight gates
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up
Cw_mid mid vss {wirecap*cfactor}
.ends ring_dac_nand2

.subckt ring_dac_nand3 a b c y vdd vss
Nna y a m1 vss nmos_lvt l=20n nfin=3 $ three in series, three times the inverter
Nnb m1 b m2 vss nmos_lvt l=20n nfin=3 $ stacked pull-down
Nnc m2 c vss vss nmos_lvt l=20n nfin=3 $ stacked pull-down
Npa y a vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up, four gates of load
Npb y b vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up
Npc y c vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
.ends ring_dac_nand3

.subckt ring_dac_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down, drives eight gates
Nnb y b vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down
Npa y a mid vdd pmos_lvt l=20n nfin=4 $ stacked pull-up, twice the inverter
Npb mid b vdd vdd pmos_lvt l=20n nfin=4 $ stacked pull-up
Cw_mid mid vss {wirecap*cfactor}
.ends ring_dac_nor2

.subckt ring_dac_nor3 a b c y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, four gates of load
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down
Nnc y c vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down
Npa y a m1 vdd pmos_lvt l=20n nfin=3 $ three in series, three times the inverter
Npb m1 b m2 vdd pmos_lvt l=20n nfin=3 $ stacked pull-up
Npc m2 c vdd vdd pmos_lvt l=20n nfin=3 $ stacked pull-up
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
.ends ring_dac_nor3

* y = !(a b + c)
.subckt ring_dac_aoi21 a b c y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=2 $ stacked pull-down
Nnb mid b vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down
Nnc y c vss vss nmos_lvt l=20n nfin=1 $ single pull-down
Npa up a vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair in series with c
Npb up b vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair in series with c
Npc y c up vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Cw_mid mid vss {wirecap*cfactor}
Cw_up up vss {wirecap*cfactor}
.ends ring_dac_aoi21

* y = !((a + b) c)
.subckt ring_dac_oai21 a b c y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=2 $ parallel pair in series with c
Nnb y b mid vss nmos_lvt l=20n nfin=2 $ parallel pair in series with c
Nnc mid c vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down
Npa y a up vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Npb up b vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Npc y c vdd vdd pmos_lvt l=20n nfin=1 $ single pull-up
Cw_mid mid vss {wirecap*cfactor}
Cw_up up vss {wirecap*cfactor}
.ends ring_dac_oai21

* one cascoded pmos source steered to out or to vss
.subckt ring_dac_source on off vgp vcas out vdd vss fins=1 sw=1
Nsrc src vgp vdd vdd pmos_lvt l=60n nfin={fins} $ one fin per lsb, long for matching and output resistance
Ncas x vcas src vdd pmos_lvt l=60n nfin={fins} $ same density as the source, so both share the headroom
Nout out on x vdd pmos_lvt l=20n nfin={sw} $ switch in deep triode, a few mv of drop
Ndump vss off x vdd pmos_lvt l=20n nfin={sw} $ dump switch, keeps the source running while off
Cw_src src vss {wirecap*cfactor}
Cw_x x vss {wirecap*cfactor}
.ends ring_dac_source

* four source instances, the building block of the banks
.subckt ring_dac_quad src vgp vdd fins=1
Nsrc1 src vgp vdd vdd pmos_lvt l=60n nfin={fins} $ one of four
Nsrc2 src vgp vdd vdd pmos_lvt l=60n nfin={fins} $ one of four
Nsrc3 src vgp vdd vdd pmos_lvt l=60n nfin={fins} $ one of four
Nsrc4 src vgp vdd vdd pmos_lvt l=60n nfin={fins} $ one of four
.ends ring_dac_quad

* 32 parallel sources behind one cascode, where the current ratio to the units must hold
* the sources run near weak inversion, where 12 mv of threshold moves an instance by about 40%,
* so a bank that sets half the dac's current averages its draws over 32 instances
.subckt ring_dac_bank on off vgp vcas out src vdd vss fins=1 sw=1
Xq1 src vgp vdd ring_dac_quad fins={fins}
Xq2 src vgp vdd ring_dac_quad fins={fins}
Xq3 src vgp vdd ring_dac_quad fins={fins}
Xq4 src vgp vdd ring_dac_quad fins={fins}
Xq5 src vgp vdd ring_dac_quad fins={fins}
Xq6 src vgp vdd ring_dac_quad fins={fins}
Xq7 src vgp vdd ring_dac_quad fins={fins}
Xq8 src vgp vdd ring_dac_quad fins={fins}
Ncas x vcas src vdd pmos_lvt l=60n nfin={32*fins} $ same density as the sources
Nout out on x vdd pmos_lvt l=20n nfin={sw} $ switch in deep triode, a few mv of drop
Ndump vss off x vdd pmos_lvt l=20n nfin={sw} $ dump switch, matches the units' path
Cw_src src vss {wirecap*cfactor}
Cw_x x vss {wirecap*cfactor}
.ends ring_dac_bank

* thermometer unit, 32 lsb in four instances
.subckt ring_dac_unit gt ge bj vgp vcas out vdd vss
Xsel ge bj gt tb vdd vss ring_dac_aoi21
Xinv tb t vdd vss ring_dac_inv
Xsrc src vgp vdd ring_dac_quad fins=8
Ncas x vcas src vdd pmos_lvt l=60n nfin=32 $ same density as the sources
Nout out tb x vdd pmos_lvt l=20n nfin=3 $ switch in deep triode, 3 fins keep its drop near 5 mv at ss
Ndump vss t x vdd pmos_lvt l=20n nfin=1 $ dump switch, keeps the source running while off
Cw_tb tb vss {wirecap*cfactor}
Cw_t t vss {wirecap*cfactor}
Cw_src src vss {wirecap*cfactor}
Cw_x x vss {wirecap*cfactor}
.ends ring_dac_unit

* five transistor ota of the rail copies, nmos pair. an offset here moves a rail against the
* master's, which at tt moves the ring by about 0.6% a mv, so the pair and the mirror are built of
* 1-fin and 2-fin instances whose draws average: pair fins over eight instances a side and load
* fins over six
.subckt ring_dac_ota inp inn out vbn vdd vss tail=2 pair=8 load=12 loadlength=40n
Nt tail vbn vss vss nmos_lvt l=20n nfin={tail} $ one fin per microamp at the bias density
Xin1 d1 inp tail vss ring_dac_nquad fins={pair/8} $ four of eight, long for gain
Xin1b d1 inp tail vss ring_dac_nquad fins={pair/8} $ four of eight
Xin2 out inn tail vss ring_dac_nquad fins={pair/8} $ matched to xin1
Xin2b out inn tail vss ring_dac_nquad fins={pair/8} $ matched to xin1b
Nl1a d1 d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ mirror load, one of six
Nl1b d1 d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ one of six
Nl1c d1 d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ one of six
Nl1d d1 d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ one of six
Nl1e d1 d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ one of six
Nl1f d1 d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ one of six
Nl2a out d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ matched to nl1a
Nl2b out d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ matched to nl1b
Nl2c out d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ matched to nl1c
Nl2d out d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ matched to nl1d
Nl2e out d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ matched to nl1e
Nl2f out d1 vdd vdd pmos_lvt l={loadlength} nfin={load/6} $ matched to nl1f
Cw_tail tail vss {wirecap*cfactor}
Cw_d1 d1 vss {wirecap*cfactor}
.ends ring_dac_ota

* four nmos input instances of an ota side
.subckt ring_dac_nquad d g s vss fins=1
Nin1 d g s vss nmos_lvt l=60n nfin={fins} $ one of four
Nin2 d g s vss nmos_lvt l=60n nfin={fins} $ one of four
Nin3 d g s vss nmos_lvt l=60n nfin={fins} $ one of four
Nin4 d g s vss nmos_lvt l=60n nfin={fins} $ one of four
.ends ring_dac_nquad

* five transistor ota of the dac's two bias loops, whose offsets move the dac's current. each
* side takes four input instances and a load of four long instances, at the density of the
* ota above, so that the draws average
.subckt ring_dac_loop_ota inp inn out vbn vdd vss tail=2 pair=1 loadlength=80n
Nt tail vbn vss vss nmos_lvt l=20n nfin={tail} $ one fin per microamp at the bias density
Nin1a d1 inp tail vss nmos_lvt l=60n nfin={pair} $ one of four, long for gain
Nin1b d1 inp tail vss nmos_lvt l=60n nfin={pair} $ one of four
Nin1c d1 inp tail vss nmos_lvt l=60n nfin={pair} $ one of four
Nin1d d1 inp tail vss nmos_lvt l=60n nfin={pair} $ one of four
Nin2a out inn tail vss nmos_lvt l=60n nfin={pair} $ matched to nin1a
Nin2b out inn tail vss nmos_lvt l=60n nfin={pair} $ matched to nin1b
Nin2c out inn tail vss nmos_lvt l=60n nfin={pair} $ matched to nin1c
Nin2d out inn tail vss nmos_lvt l=60n nfin={pair} $ matched to nin1d
Nl1a d1 d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ one of four, length sets the load's density
Nl1b d1 d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ one of four
Nl1c d1 d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ one of four
Nl1d d1 d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ one of four
Nl2a out d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ matched to nl1a
Nl2b out d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ matched to nl1b
Nl2c out d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ matched to nl1c
Nl2d out d1 vdd vdd pmos_lvt l={loadlength} nfin=1 $ matched to nl1d
Cw_tail tail vss {wirecap*cfactor}
Cw_d1 d1 vss {wirecap*cfactor}
.ends ring_dac_loop_ota

* unity-gain copy of the master rail
.subckt ring_dac_buffer ref out vbn vdd vss
Xota out ref gate vbn vdd vss ring_dac_ota tail=40 pair=8 load=12
Npass out gate vdd vdd pmos_lvt l=40n nfin=40 $ mirror density at a 25 ua mean load, wide so the gate stays above the ota tail at ss
Nbleed out vbn vss vss nmos_lvt l=20n nfin=40 $ 40 ua keeps the pass device fast with the load idle and halves its gate swing over the load range
Cout out zero {1p*cfactor} $ dominant pole of the loop
Rzero zero vss {200*rfactor} $ zero near the second pole
Cw_gate gate vss {wirecap*cfactor}
Cw_zero zero vss {wirecap*cfactor}
.ends ring_dac_buffer

* ring rail driver, stable on the gated ring's own decoupling
* the ota runs at twice the copies' current with short loads, so its gain stays near 6 and
* the pole at the pass gate stays well above the crossover that 1 pf on the rail sets
.subckt ring_dac_driver ref out vbn vdd vss
Xota out ref gate vbn vdd vss ring_dac_ota tail=80 pair=8 load=12 loadlength=20n
Npass out gate vdd vdd pmos_lvt l=40n nfin=96 $ wide enough to stay out of triode at ss, where 40 fins put 0.2 mv on the rail per mv of supply
Nbleed out vbn vss vss nmos_lvt l=20n nfin=40 $ pulls the rail down after a code step
Cw_gate gate vss {wirecap*cfactor}
.ends ring_dac_driver

* code decode, sources, reference and cascode loops; the current leaves at master
.subckt ring_dac_core code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 master vbn vdd vss

* code inputs
Xi0 code0 code0_b vdd vss ring_dac_inv
Xi1 code1 code1_b vdd vss ring_dac_inv
Xi2 code2 code2_b vdd vss ring_dac_inv
Xi3 code3 code3_b vdd vss ring_dac_inv
Xi4 code4 code4_b vdd vss ring_dac_inv
Xi5 code5 code5_b vdd vss ring_dac_inv
Xi6 code6 code6_b vdd vss ring_dac_inv
Xi7 code7 code7_b vdd vss ring_dac_inv
Xi8 code8 code8_b vdd vss ring_dac_inv
Xi9 code9 code9_b vdd vss ring_dac_inv
Xt0 code0_b code0_t vdd vss ring_dac_inv
Xt1 code1_b code1_t vdd vss ring_dac_inv
Xt2 code2_b code2_t vdd vss ring_dac_inv
Xt3 code3_b code3_t vdd vss ring_dac_inv
Xt4 code4_b code4_t vdd vss ring_dac_inv
Xt7 code7_b code7_t vdd vss ring_dac_inv n=2 p=2
Xt9 code9_b code9_t vdd vss ring_dac_inv n=3 p=4

* row and column decode of the five msbs
Xa0 code8_b code9_b agt0 vdd vss ring_dac_nand2
Xa2 code8_b code9_b agt2 vdd vss ring_dac_nor2
Xb0 code5_b code6_b code7_b bgt0 vdd vss ring_dac_nand3
Xb1 code6_b code7_b bgt1 vdd vss ring_dac_nand2
Xb2 code6_b code5_b code7_b bgt2 vdd vss ring_dac_oai21
Xb4 code6_b code5_b code7_b bgt4 vdd vss ring_dac_aoi21
Xb5 code6_b code7_b bgt5 vdd vss ring_dac_nor2
Xb6 code5_b code6_b code7_b bgt6 vdd vss ring_dac_nor3

* thermometer units
Xu0 agt0 vdd bgt0 vgp vcas master vdd vss ring_dac_unit
Xu1 agt0 vdd bgt1 vgp vcas master vdd vss ring_dac_unit
Xu2 agt0 vdd bgt2 vgp vcas master vdd vss ring_dac_unit
Xu3 agt0 vdd code7_t vgp vcas master vdd vss ring_dac_unit
Xu4 agt0 vdd bgt4 vgp vcas master vdd vss ring_dac_unit
Xu5 agt0 vdd bgt5 vgp vcas master vdd vss ring_dac_unit
Xu6 agt0 vdd bgt6 vgp vcas master vdd vss ring_dac_unit
Xu7 agt0 vdd vss vgp vcas master vdd vss ring_dac_unit
Xu8 code9_t agt0 bgt0 vgp vcas master vdd vss ring_dac_unit
Xu9 code9_t agt0 bgt1 vgp vcas master vdd vss ring_dac_unit
Xu10 code9_t agt0 bgt2 vgp vcas master vdd vss ring_dac_unit
Xu11 code9_t agt0 code7_t vgp vcas master vdd vss ring_dac_unit
Xu12 code9_t agt0 bgt4 vgp vcas master vdd vss ring_dac_unit
Xu13 code9_t agt0 bgt5 vgp vcas master vdd vss ring_dac_unit
Xu14 code9_t agt0 bgt6 vgp vcas master vdd vss ring_dac_unit
Xu15 code9_t agt0 vss vgp vcas master vdd vss ring_dac_unit
Xu16 agt2 code9_t bgt0 vgp vcas master vdd vss ring_dac_unit
Xu17 agt2 code9_t bgt1 vgp vcas master vdd vss ring_dac_unit
Xu18 agt2 code9_t bgt2 vgp vcas master vdd vss ring_dac_unit
Xu19 agt2 code9_t code7_t vgp vcas master vdd vss ring_dac_unit
Xu20 agt2 code9_t bgt4 vgp vcas master vdd vss ring_dac_unit
Xu21 agt2 code9_t bgt5 vgp vcas master vdd vss ring_dac_unit
Xu22 agt2 code9_t bgt6 vgp vcas master vdd vss ring_dac_unit
Xu23 agt2 code9_t vss vgp vcas master vdd vss ring_dac_unit
Xu24 vss agt2 bgt0 vgp vcas master vdd vss ring_dac_unit
Xu25 vss agt2 bgt1 vgp vcas master vdd vss ring_dac_unit
Xu26 vss agt2 bgt2 vgp vcas master vdd vss ring_dac_unit
Xu27 vss agt2 code7_t vgp vcas master vdd vss ring_dac_unit
Xu28 vss agt2 bgt4 vgp vcas master vdd vss ring_dac_unit
Xu29 vss agt2 bgt5 vgp vcas master vdd vss ring_dac_unit
Xu30 vss agt2 bgt6 vgp vcas master vdd vss ring_dac_unit

* binary lsbs
Xs0 code0_b code0_t vgp vcas master vdd vss ring_dac_source fins=1 sw=3
Xs1 code1_b code1_t vgp vcas master vdd vss ring_dac_source fins=2 sw=3
Xs2 code2_b code2_t vgp vcas master vdd vss ring_dac_source fins=4 sw=3
Xs3 code3_b code3_t vgp vcas master vdd vss ring_dac_source fins=8 sw=3
Xs4 code4_b code4_t vgp vcas master vdd vss ring_dac_source fins=16 sw=3

* offset, so that one lsb stays below 1000 ppm of frequency
Xoffset vss vdd vgp vcas master offset_src vdd vss ring_dac_bank fins=14 sw=44 $ switch at the units' density, so its source sees the units' drain

* reference: the loop sets i r = vgs(i) on replicas of the units
Xra vss vdd vgp vcasref na diode_src vdd vss ring_dac_bank fins=10 sw=30 $ 320 fins, the unit density
Xrb vss vdd vgp vcasref nb replica_src vdd vss ring_dac_bank fins=10 sw=30 $ matched to xra
Nref1 na na vss vss nmos_lvt l=60n nfin=1 $ 10 ua per fin, where its vgs over r follows the ring's current need
Nref2 na na vss vss nmos_lvt l=60n nfin=1 $ second instance halves the offset spread
Rref nb vss {23.1k*rfactor} $ centres the codes for 3.5 ghz between the fast and slow corners
* the ota drives a current into a wide diode rather than the source gates themselves: with vgp on
* the ota's high-impedance output the operating point of the loop was not found by gmin or source
* stepping once the lane's other blocks were in the deck, and the diode keeps vgp a low-impedance node
* that follows the supply
Xloop na nb vo vbn vdd vss ring_dac_loop_ota tail=2 pair=1 loadlength=80n $ four 1-fin 80 nm loads, the density of 2 fins at 40 nm
Co vo vss {2p*cfactor} $ dominant pole of the reference loop
Ntr vgp vo vss vss nmos_lvt l=60n nfin=2 $ turns the ota output into the diode current
Nd vgp vgp vdd vdd pmos_lvt l=60n nfin=320 $ ten units' worth, keeps the vgp pole far above the loop bandwidth
Cw_vo vo vss {wirecap*cfactor}
Cw_na na vss {wirecap*cfactor}
Cw_nb nb vss {wirecap*cfactor}

* start-up pulls vgp and the cascode bias down while na is low
Nsup st na vdd vdd pmos_lvt l=60n nfin=1 $ weak inverter on na, off once na passes 0.35 v
Nsdn st na vss vss nmos_lvt l=60n nfin=1 $ weak inverter on na
Nkick vgp st vss vss nmos_lvt l=20n nfin=1 $ only conducts before the loop has current
Nkickc vcasref st vss vss nmos_lvt l=20n nfin=1 $ opens the replica cascodes
Cw_st st vss {wirecap*cfactor}

* bias for ota tails and the replica cascodes
* a resistor feeds this diode rather than a copy of the reference, because a tail current taken from the reference loop gives it a second, high-current operating point
Rbias vdd vbn {55k*rfactor}
Nbn vbn vbn vss vss nmos_lvt l=20n nfin=8 $ about 1 ua per fin, weak inversion keeps the tails out of triode
Nvcsink vcasref vbn vss vss nmos_lvt l=20n nfin=3 $ about 3 ua into the cascode bias diode
Nvc vcasref vcasref vdd vdd pmos_lvt l=60n nfin=4 $ ten times the unit density, sets the sources near 80 mv vsd
Cvcasref vcasref vdd {0.2p*cfactor}
Cbias vbn vss {1p*cfactor} $ keeps the buffers' load steps off the loop tails

* unit cascodes
* at ss the sources and cascodes share about 160 mv and run in triode, where a few mv of drain
* difference against the replica moves the current by tens of ppm per mv of supply. a loop
* therefore sets the unit cascode gate so that the offset bank's sources see the drain voltage
* of the replica sources.
Nfa shift_ref replica_src vdd vss nmos_lvt l=60n nfin=2 $ follower, brings the sensed level into the ota input range
Nfb shift_out offset_src vdd vss nmos_lvt l=60n nfin=2 $ matched to nfa
Nsa shift_ref vbn vss vss nmos_lvt l=20n nfin=1 $ follower bias
Nsb shift_out vbn vss vss nmos_lvt l=20n nfin=1 $ follower bias
Xcas shift_ref shift_out vcas vbn vdd vss ring_dac_loop_ota tail=2 pair=1 loadlength=240n $ the density of one fin at 60 nm puts the mirror node near vcas
Cvcas vcas vdd {1p*cfactor} $ dominant pole, holds the cascode gate through code steps
Cw_shift_ref shift_ref vss {wirecap*cfactor}
Cw_shift_out shift_out vss {wirecap*cfactor}

Cw_code0_b code0_b vss {wirecap*cfactor}
Cw_code1_b code1_b vss {wirecap*cfactor}
Cw_code2_b code2_b vss {wirecap*cfactor}
Cw_code3_b code3_b vss {wirecap*cfactor}
Cw_code4_b code4_b vss {wirecap*cfactor}
Cw_code5_b code5_b vss {wirecap*cfactor}
Cw_code6_b code6_b vss {wirecap*cfactor}
Cw_code7_b code7_b vss {wirecap*cfactor}
Cw_code8_b code8_b vss {wirecap*cfactor}
Cw_code9_b code9_b vss {wirecap*cfactor}
Cw_code0_t code0_t vss {wirecap*cfactor}
Cw_code1_t code1_t vss {wirecap*cfactor}
Cw_code2_t code2_t vss {wirecap*cfactor}
Cw_code3_t code3_t vss {wirecap*cfactor}
Cw_code4_t code4_t vss {wirecap*cfactor}
Cw_code7_t code7_t vss {wirecap*cfactor}
Cw_code9_t code9_t vss {wirecap*cfactor}
Cw_agt0 agt0 vss {wirecap*cfactor}
Cw_agt2 agt2 vss {wirecap*cfactor}
Cw_bgt0 bgt0 vss {wirecap*cfactor}
Cw_bgt1 bgt1 vss {wirecap*cfactor}
Cw_bgt2 bgt2 vss {wirecap*cfactor}
Cw_bgt4 bgt4 vss {wirecap*cfactor}
Cw_bgt5 bgt5 vss {wirecap*cfactor}
Cw_bgt6 bgt6 vss {wirecap*cfactor}
Cw_vgp vgp vss {wirecap*cfactor}
Cw_vcas vcas vss {wirecap*cfactor}
Cw_vcasref vcasref vss {wirecap*cfactor}
Cw_offset_src offset_src vss {wirecap*cfactor}
Cw_diode_src diode_src vss {wirecap*cfactor}
Cw_replica_src replica_src vss {wirecap*cfactor}
.ends ring_dac_core

.subckt ring_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 rail replica trim vdd vss
Xcore code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 master vbn vdd vss ring_dac_core

* master ring, loaded like the gated ring with its force inputs held inactive
* the dac current sets this rail, and the drivers copy its voltage, so a hold or force in the
* gated ring changes the current it draws but not its rail
Xm1 m4p m4n m1p m1n vss vdd vss vdd master vdd vss ring_stage
Xm2 m1n m1p m2p m2n vss vdd vss vdd master vdd vss ring_stage
Xm3 m2n m2p m3p m3n vss vdd vss vdd master vdd vss ring_stage
Xm4 m3n m3p m4p m4n vss vdd vss vdd master vdd vss ring_stage
Xml1 m1p m1n mph0 mph4 vdd vss ring_shift
Xml2 m2p m2n mph5 mph1 vdd vss ring_shift
Xml3 m3p m3n mph2 mph6 vdd vss ring_shift
Xml4 m4p m4n mph7 mph3 vdd vss ring_shift

* rails copied from the master ring
Xring master rail vbn vdd vss ring_dac_driver
Xreplica master replica vbn vdd vss ring_dac_buffer
Xtrim master trim vbn vdd vss ring_dac_buffer

Cw_master master vss {wirecap*cfactor}
Cw_m1p m1p vss {wirecap*cfactor}
Cw_m1n m1n vss {wirecap*cfactor}
Cw_m2p m2p vss {wirecap*cfactor}
Cw_m2n m2n vss {wirecap*cfactor}
Cw_m3p m3p vss {wirecap*cfactor}
Cw_m3n m3n vss {wirecap*cfactor}
Cw_m4p m4p vss {wirecap*cfactor}
Cw_m4n m4n vss {wirecap*cfactor}
Cw_mph0 mph0 vss {wirecap*cfactor}
Cw_mph1 mph1 vss {wirecap*cfactor}
Cw_mph2 mph2 vss {wirecap*cfactor}
Cw_mph3 mph3 vss {wirecap*cfactor}
Cw_mph4 mph4 vss {wirecap*cfactor}
Cw_mph5 mph5 vss {wirecap*cfactor}
Cw_mph6 mph6 vss {wirecap*cfactor}
Cw_mph7 mph7 vss {wirecap*cfactor}
.ends ring_dac
