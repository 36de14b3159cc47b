.subckt sampler inp inn clk q vdd vss

* tail and input pair
Ntail1 tail clk vss vss nmos_lvt l=20n nfin=4 $ half of an 8-fin tail, enough current to regenerate 10 mV in 30 ps at ss
Ntail2 tail clk vss vss nmos_lvt l=20n nfin=4 $ other half of the tail
Ninp1 midp inp tail vss nmos_lvt l=20n nfin=1 $ twelve 1-fin units per side, each with its own threshold offset, average to 5 mV differential
Ninp2 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit, 12 fins per side keep the input capacitance the input stage drives
Ninp3 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp4 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp5 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp6 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp7 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp8 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp9 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp10 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp11 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninp12 midp inp tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn1 midn inn tail vss nmos_lvt l=20n nfin=1 $ mirror of the inp units
Ninn2 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn3 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn4 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn5 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn6 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn7 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn8 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn9 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn10 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn11 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit
Ninn12 midn inn tail vss nmos_lvt l=20n nfin=1 $ input unit

* regenerative pair
Nlatp1 latn latp midp vss nmos_lvt l=20n nfin=1 $ six 1-fin units per side, split so their offset averages like the input pair
Nlatp2 latn latp midp vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatp3 latn latp midp vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatp4 latn latp midp vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatp5 latn latp midp vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatp6 latn latp midp vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatn1 latp latn midn vss nmos_lvt l=20n nfin=1 $ mirror of the latp units
Nlatn2 latp latn midn vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatn3 latp latn midn vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatn4 latp latn midn vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatn5 latp latn midn vss nmos_lvt l=20n nfin=1 $ latch unit
Nlatn6 latp latn midn vss nmos_lvt l=20n nfin=1 $ latch unit
Nplatp1 latn latp vdd vdd pmos_lvt l=20n nfin=1 $ restores the losing node to vdd, two 1-fin units to average offset
Nplatp2 latn latp vdd vdd pmos_lvt l=20n nfin=1 $ latch unit
Nplatn1 latp latn vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the platp units
Nplatn2 latp latn vdd vdd pmos_lvt l=20n nfin=1 $ latch unit

* precharge
Nppreln latn clk vdd vdd pmos_lvt l=20n nfin=2 $ resets the latch node within the 1.5 UI shortest low phase at ss
Npprelp latp clk vdd vdd pmos_lvt l=20n nfin=2 $ mirror of nppreln
Nppremp midp clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the pair drain so no decision carries over
Nppremn midn clk vdd vdd pmos_lvt l=20n nfin=1 $ mirror of nppremp

* latch node buffers
Nnsetq setq latn vss vss nmos_lvt l=20n nfin=2 $ equal fins keep the trip point near mid-rail for speed
Npsetq setq latn vdd vdd pmos_lvt l=20n nfin=2 $ pull-up of the set buffer
Nnresq resq latp vss vss nmos_lvt l=20n nfin=2 $ mirror of nnsetq keeps both latch nodes loaded alike
Npresq resq latp vdd vdd pmos_lvt l=20n nfin=2 $ mirror of npsetq

* set-reset latch
Npq q latn vdd vdd pmos_lvt l=20n nfin=3 $ sets q straight from latn, off until latn is 0.25 V below vdd so it adds no memory
Nnq q resq vss vss nmos_lvt l=20n nfin=3 $ 3 fins make the falling edge as fast as the rising one into the demux input
Npqb qb latp vdd vdd pmos_lvt l=20n nfin=3 $ mirror of npq
Nnqb qb setq vss vss nmos_lvt l=20n nfin=3 $ mirror of nnq
Npkq q qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper holds q through precharge, 1 fin so the drivers win
Nnkq q qb vss vss nmos_lvt l=20n nfin=1 $ keeper
Npkqb qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nnkqb qb q vss vss nmos_lvt l=20n nfin=1 $ keeper

* wire loads
Cw_tail tail vss {wirecap*cfactor}
Cw_midp midp vss {wirecap*cfactor}
Cw_midn midn vss {wirecap*cfactor}
Cw_latp latp vss {wirecap*cfactor}
Cw_latn latn vss {wirecap*cfactor}
Cw_setq setq vss {wirecap*cfactor}
Cw_resq resq vss {wirecap*cfactor}
Cw_qb qb vss {wirecap*cfactor}
.ends sampler
