* Bench model of the DRAM output, not IP. The 40 ohm pull-down sets the low level against
* the termination and a pull-up leg drives the rising edge, as in a POD driver. Its passives
* stay fixed at every corner and carry no wire load, so the far end does not move with
* rfactor and cfactor.
.subckt dram_driver din pad vddq vss
Nnin stage1 din vss vss nmos_lvt l=20n nfin=3 $ light load on the data source
Npin stage1 din vddq vddq pmos_lvt l=20n nfin=3 $ light load on the data source
Nnmid stage2 stage1 vss vss nmos_lvt l=20n nfin=20 $ fanout 4 to 7 per stage
Npmid stage2 stage1 vddq vddq pmos_lvt l=20n nfin=20 $ fanout 4 to 7 per stage
Nngate gate stage2 vss vss nmos_lvt l=20n nfin=80 $ 6 ps gate edges into the 400-fin pull-down
Npgate gate stage2 vddq vddq pmos_lvt l=20n nfin=80 $ 6 ps gate edges into the 400-fin pull-down
Nnout drain gate vss vss nmos_lvt l=20n nfin=400 $ 15 ohm at the low level, 14 mA at full swing
Rleg pad drain 26 $ linearises the leg, 40 ohm in all at 0.28 V
Npup pdrain gate vddq vddq pmos_lvt l=20n nfin=200 $ pull-up leg of a POD driver, on only while driving a one
Rpup pad pdrain 30 $ about 60 ohm with the leg, so a one rises as fast as a zero falls
Cpad pad vss 0.5p $ pad and ESD
.ends dram_driver
