.subckt pad_term pad odt_en vddq vss

* pad and esd
Cpad pad vss {200f*cfactor} $ pad and esd

* enable inverter
Nen_p odt_b odt_en vddq vddq pmos_lvt l=20n nfin=8 $ turns off 4096 leg fins within a few hundred ps
Nen_n odt_b odt_en vss vss nmos_lvt l=20n nfin=8 $ holds the leg gates firmly at vss, a weaker pull-down stalls the operating point of the whole lane

* termination leg
Rterm pad leg {58.0*rfactor} $ 58 ohm plus 1.8 ohm of leg centers the corner spread on 60 ohm
Nleg1 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ 4096 fins in all hold the leg near 1.8 ohm, because its corner spread adds to that of the resistor
Nleg2 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg3 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg4 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg5 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg6 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg7 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg8 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg9 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg10 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg11 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg12 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg13 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg14 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg15 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs
Nleg16 leg odt_b vddq vddq pmos_lvt l=20n nfin=256 $ one of 16 equal legs

* wire loads
Cw_odt_b odt_b vss {wirecap*cfactor}
Cw_leg leg vss {wirecap*cfactor}
.ends pad_term
