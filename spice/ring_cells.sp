* one half stage: inverter on the rail, forced low by x, forced high by yb
.subckt ring_half in out x yb rail vdd vss
Npin up in rail vdd pmos_lvt l=20n nfin=6 $ sets the slew with the rail current
Npcut out x up vdd pmos_lvt l=20n nfin=8 $ opens the pull-up while x forces low, wider so the stack stays fast
Nnin out in dn vss nmos_lvt l=20n nfin=6 $ matches the pull-up at the rail voltage
Nncut dn yb vss vss nmos_lvt l=20n nfin=8 $ opens the pull-down while yb forces high
Nnforce out x vss vss nmos_lvt l=20n nfin=4 $ forces low within a few ps at full gate drive
Npforce out yb rail vdd pmos_lvt l=20n nfin=6 $ forces high from the rail, weaker at 0.4 V gate drive
Cload out vss {1.5f*cfactor} $ sets 0.5 ui per stage near 0.42 v rail at tt
Cw_up up vss {wirecap*cfactor}
Cw_dn dn vss {wirecap*cfactor}
.ends ring_half

* complementary outputs kept apart by a weak latch
.subckt ring_stage inp inn outp outn xp ypb xn ynb rail vdd vss
Xp inn outp xp ypb rail vdd vss ring_half
Xn inp outn xn ynb rail vdd vss ring_half
Nlatnp outp outn vss vss nmos_lvt l=20n nfin=3 $ half the inverter, holds the pair complementary
Nlatpp outp outn rail vdd pmos_lvt l=20n nfin=3 $ half the inverter
Nlatnn outn outp vss vss nmos_lvt l=20n nfin=3 $ mirror of nlatnp
Nlatpn outn outp rail vdd pmos_lvt l=20n nfin=3 $ mirror of nlatpp
.ends ring_stage

* level shifter from the rail swing to vdd, cross-coupled, with a latch on the outputs
.subckt ring_shift inp inn outp outn vdd vss
Nna na inp vss vss nmos_lvt l=20n nfin=6 $ pulls down from a 0.4 v gate against the 1-fin pmos at ff
Nnb nb inn vss vss nmos_lvt l=20n nfin=6 $ mirror of nna
Npa na nb vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled, so no static current
Npb nb na vdd vdd pmos_lvt l=20n nfin=1 $ mirror of npa
Nla vdd inp vdd vdd pmos_lvt l=20n nfin=1 $ gate load only, keeps the stage load and so the ring's frequency against code
Nlb vdd inn vdd vdd pmos_lvt l=20n nfin=1 $ gate load, mirror of nla
Xbp na outp vdd vss ring_inv n=4 p=2 $ weak pull-up offsets the late rise of the cross-coupled node
Xbn nb outn vdd vss ring_inv n=4 p=2 $ mirror of xbp
* the latch makes outp and outn cross together, so every phase is high for half a
* period; a 0.5 ui correction then still leaves a 1.5 ui clock pulse
Xkp outp outn vdd vss ring_inv n=2 p=2 $ half the buffer's nmos, aligns the crossings within 0.02 ui at tt, ss and ff
Xkn outn outp vdd vss ring_inv n=2 p=2 $ mirror of xkp
Cw_na na vss {wirecap*cfactor}
Cw_nb nb vss {wirecap*cfactor}
.ends ring_shift

* pair at the replica or ring rail's level to vdd, cross-coupled so it draws no static current.
* each pull-up runs through a pmos gated by the pair's own input, so the pull-up is weak while
* the pull-down fights it and strong once the input is low, and a rising output is as fast as
* a falling one
.subckt edge_shift a b x y vdd vss
Nnx x a vss vss nmos_lvt l=20n nfin=4 $ pulls down from a 0.4 v gate against a pull-up whose input device sees only 0.3 v
Nny y b vss vss nmos_lvt l=20n nfin=4 $ mirror of nnx
Npax ux a vdd vdd pmos_lvt l=20n nfin=2 $ off enough at the replica level for nnx to win at ff, and strong enough that x rises within a few ps of y falling
Npx x y ux vdd pmos_lvt l=20n nfin=2 $ cross-coupled, as strong as the input device
Npby uy b vdd vdd pmos_lvt l=20n nfin=2 $ mirror of npax
Npy y x uy vdd pmos_lvt l=20n nfin=2 $ mirror of npx
Cw_ux ux vss {wirecap*cfactor}
Cw_uy uy vss {wirecap*cfactor}
.ends edge_shift

.subckt ring_inv a y vdd vss n=2 p=3
Nn y a vss vss nmos_lvt l=20n nfin={n} $ logic inverter
Np y a vdd vdd pmos_lvt l=20n nfin={p} $ pmos wider for equal edges
.ends ring_inv

.subckt ring_nand a b y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=4 $ stacked pull-down, twice the inverter
Nnb mid b vss vss nmos_lvt l=20n nfin=4 $ stacked pull-down
Npa y a vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Npb y b vdd vdd pmos_lvt l=20n nfin=3 $ parallel pull-up
Cw_mid mid vss {wirecap*cfactor}
.ends ring_nand

.subckt ring_nor a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down
Nnb y b vss vss nmos_lvt l=20n nfin=2 $ parallel pull-down
Npa y a mid vdd pmos_lvt l=20n nfin=6 $ stacked pull-up, twice the inverter
Npb mid b vdd vdd pmos_lvt l=20n nfin=6 $ stacked pull-up
Cw_mid mid vss {wirecap*cfactor}
.ends ring_nor

