.subckt demux_dff d ck ckb q vdd vss

* master, open while ck is low, regenerates through a clocked keeper while closed
Nntm d ckb m1 vss nmos_lvt l=20n nfin=1 $ 1 fin passes data well inside a 2 UI window at ss
Nptm d ck m1 vdd pmos_lvt l=20n nfin=1 $ pmos half of the master gate
Nnm m2 m1 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter, its load is the slave gate and keeper
Npm m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Npmk1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper, resolves a late input instead of passing a mid level on
Npmk2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1 $ keeper clock switch
Nnmk2 m1 ck mk2 vss nmos_lvt l=20n nfin=1 $ keeper clock switch
Nnmk1 mk2 m2 vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

* slave, open while ck is high, held by a clocked keeper while closed
Nnts m2 ck s1 vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Npts m2 ckb s1 vdd pmos_lvt l=20n nfin=1 $ pmos half of the slave gate
Nns q s1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins drive two flip-flop inputs and wire in 10 ps at ss
Nps q s1 vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Npsk1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Npsk2 s1 ck sk1 vdd pmos_lvt l=20n nfin=1 $ keeper clock switch
Nnsk2 s1 ckb sk2 vss nmos_lvt l=20n nfin=1 $ keeper clock switch
Nnsk1 sk2 q vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

* wire loads
Cw_m1 m1 vss {wirecap*cfactor}
Cw_m2 m2 vss {wirecap*cfactor}
Cw_mk1 mk1 vss {wirecap*cfactor}
Cw_mk2 mk2 vss {wirecap*cfactor}
Cw_s1 s1 vss {wirecap*cfactor}
Cw_sk1 sk1 vss {wirecap*cfactor}
Cw_sk2 sk2 vss {wirecap*cfactor}
.ends demux_dff

.subckt demux_inv a y vdd vss nfin=1
Nn y a vss vss nmos_lvt l=20n nfin={nfin} $ size set per use
Np y a vdd vdd pmos_lvt l=20n nfin={nfin} $ equal fins, the pmos is nearly as strong here
.ends demux_inv

.subckt demux q0 q1 q2 q3 clk0 clk1 clk2 clk3 clkdiv rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 clk_rx vdd vss

* phase buffers
Xbufa0 clk0 cka0 vdd vss demux_inv nfin=1 $ clk0 retimes nothing, this input stage only matches its load to the other phases
Xbufa1 clk1 cka1 vdd vss demux_inv nfin=1 $ three stages place the retimed bits mid-way in the bank window
Xbuf1 cka1 ck1 vdd vss demux_inv nfin=1 $ true phase for the flip-flops
Xbufb1 ck1 ckb1 vdd vss demux_inv nfin=1 $ complement taken from the true phase, 1 fin for two flip-flops
Xbufa2 clk2 cka2 vdd vss demux_inv nfin=1 $ phase buffer
Xbuf2 cka2 ck2 vdd vss demux_inv nfin=1 $ phase buffer
Xbufb2 ck2 ckb2 vdd vss demux_inv nfin=1 $ phase buffer
Xbufa3 clk3 cka3 vdd vss demux_inv nfin=1 $ phase buffer
Xbuf3 cka3 ck3 vdd vss demux_inv nfin=1 $ phase buffer
Xbufb3 ck3 ckb3 vdd vss demux_inv nfin=1 $ phase buffer

* retiming, q2 one UI later than the others so the four retimed bits all change within 2 UI
Xret2 q2 ck1 ckb1 r2 vdd vss demux_dff
Xret3 q3 ck1 ckb1 r3 vdd vss demux_dff
Xret0 q0 ck2 ckb2 r0 vdd vss demux_dff
Xret1 q1 ck3 ckb3 r1 vdd vss demux_dff

* divide by 2
Xbufbd clkdiv ckbd vdd vss demux_inv nfin=1 $ the divider takes clkdiv unbuffered, so the banks sample early in their window
Xdiv divd clkdiv ckbd divq vdd vss demux_dff
Xdivfb divq divd vdd vss demux_inv nfin=1 $ 1 fin, it drives only the divider input
Xdivb divq divqb vdd vss demux_inv nfin=3 $ 3 fins drive the bank clock and clk_rx stages
Xckr divqb ckr vdd vss demux_inv nfin=6 $ 6 fins drive twelve flip-flop clocks
Xckrb ckr ckrb vdd vss demux_inv nfin=6 $ complement for the same twelve
Xclkrx divqb clk_rx vdd vss demux_inv nfin=6 $ same stage as xckr, so clk_rx tracks the bank clock

* first bank, on the falling edge of clk_rx
* rxd0 carries the q2 bit, the earliest of the word.
Xbanka0 r2 ckrb ckr a0 vdd vss demux_dff
Xbanka1 r3 ckrb ckr a1 vdd vss demux_dff
Xbanka2 r0 ckrb ckr a2 vdd vss demux_dff
Xbanka3 r1 ckrb ckr a3 vdd vss demux_dff

* output register, on the rising edge of clk_rx
Xout0 a0 ckr ckrb rxd0 vdd vss demux_dff
Xout1 a1 ckr ckrb rxd1 vdd vss demux_dff
Xout2 a2 ckr ckrb rxd2 vdd vss demux_dff
Xout3 a3 ckr ckrb rxd3 vdd vss demux_dff
Xout4 r2 ckr ckrb rxd4 vdd vss demux_dff
Xout5 r3 ckr ckrb rxd5 vdd vss demux_dff
Xout6 r0 ckr ckrb rxd6 vdd vss demux_dff
Xout7 r1 ckr ckrb rxd7 vdd vss demux_dff

* wire loads
Cw_cka0 cka0 vss {wirecap*cfactor}
Cw_cka1 cka1 vss {wirecap*cfactor}
Cw_ckb1 ckb1 vss {wirecap*cfactor}
Cw_ck1 ck1 vss {wirecap*cfactor}
Cw_cka2 cka2 vss {wirecap*cfactor}
Cw_ckb2 ckb2 vss {wirecap*cfactor}
Cw_ck2 ck2 vss {wirecap*cfactor}
Cw_cka3 cka3 vss {wirecap*cfactor}
Cw_ckb3 ckb3 vss {wirecap*cfactor}
Cw_ck3 ck3 vss {wirecap*cfactor}
Cw_r0 r0 vss {wirecap*cfactor}
Cw_r1 r1 vss {wirecap*cfactor}
Cw_r2 r2 vss {wirecap*cfactor}
Cw_r3 r3 vss {wirecap*cfactor}
Cw_ckbd ckbd vss {wirecap*cfactor}
Cw_divd divd vss {wirecap*cfactor}
Cw_divq divq vss {wirecap*cfactor}
Cw_divqb divqb vss {wirecap*cfactor}
Cw_ckr ckr vss {wirecap*cfactor}
Cw_ckrb ckrb vss {wirecap*cfactor}
Cw_a0 a0 vss {wirecap*cfactor}
Cw_a1 a1 vss {wirecap*cfactor}
Cw_a2 a2 vss {wirecap*cfactor}
Cw_a3 a3 vss {wirecap*cfactor}
.ends demux
