.subckt input_stage pad vref outp outn data vdd vss

* constant-gm bias
Nbias nbias nbias vss vss nmos_lvt l=40n nfin=12 $ reference for every tail, l=40n for output resistance at low vds
Nbias_k pgate nbias ksrc vss nmos_lvt l=40n nfin=48 $ four times nbias, so rbias sets the reference's gm and each stage's gm follows 1/rbias as its load does
Rbias ksrc vss {1.9k*rfactor} $ 34 uA in the reference at tt, 36 uA at ss
Npgate pgate pgate vdd vdd pmos_lvt l=40n nfin=12 $ mirror diode, equal to npcopy so both branches carry one current
Npcopy nbias pgate vdd vdd pmos_lvt l=40n nfin=12 $ returns the nbias_k current into the reference
Npbias_n pbias nbias vss vss nmos_lvt l=40n nfin=12 $ copies the reference into the bleed bias
Npbias_p pbias pbias vdd vdd pmos_lvt l=40n nfin=12 $ bleed reference, 50 bleed fins per side give 125 uA

* start-up
* the loop also holds at zero current, so start pulls the mirror gate down until nbias conducts
Nstart_sense start nbias vss vss nmos_lvt l=40n nfin=4 $ a third of the reference current holds start low once the bias runs
Nstart_load start vss vdd vdd pmos_lvt l=200n nfin=1 $ long and weak, loses to nstart_sense at every corner
Nstart pgate start vss vss nmos_lvt l=20n nfin=2 $ pulls the mirror gate down from the zero-current state

* first stage, pad against vref
Rload_p vdd pre_p {2.2k*rfactor} $ 85 uA left after the bleed puts the common mode near 0.51 V, which leaves the second stage's tail 0.12 V at ss
Rload_n vdd pre_n {2.2k*rfactor} $ 85 uA left after the bleed puts the common mode near 0.51 V, which leaves the second stage's tail 0.12 V at ss
Nbleed_p1 pre_p pbias vdd vdd pmos_lvt l=40n nfin=10 $ 125 uA of each 215 uA side bypasses the load, so the load and the gain can be larger
Nbleed_p2 pre_p pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_p3 pre_p pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_p4 pre_p pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_p5 pre_p pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_n1 pre_n pbias vdd vdd pmos_lvt l=40n nfin=10 $ 125 uA of each 215 uA side bypasses the load, so the load and the gain can be larger
Nbleed_n2 pre_n pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_n3 pre_n pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_n4 pre_n pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Nbleed_n5 pre_n pbias vdd vdd pmos_lvt l=40n nfin=10 $ one of five instances that average the bleed mismatch
Npad1 pre_n pad tail_pad vss nmos_lvt l=20n nfin=16 $ 96 fins per side at 2 uA each give gm/id near 21 and leave the tail 0.2 V of headroom
Npad2 pre_n pad tail_pad vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Npad3 pre_n pad tail_pad vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Npad4 pre_n pad tail_pad vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Npad5 pre_n pad tail_pad vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Npad6 pre_n pad tail_pad vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Nref1 pre_p vref tail_ref vss nmos_lvt l=20n nfin=16 $ 96 fins per side at 2 uA each give gm/id near 21 and leave the tail 0.2 V of headroom
Nref2 pre_p vref tail_ref vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Nref3 pre_p vref tail_ref vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Nref4 pre_p vref tail_ref vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Nref5 pre_p vref tail_ref vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Nref6 pre_p vref tail_ref vss nmos_lvt l=20n nfin=16 $ one of six instances for matching
Ntail1 tail_pad nbias vss vss nmos_lvt l=40n nfin=80 $ 200 uA under each side at balance; with pad low this side leaves saturation, which only limits a swing far past the slicer
Ntail2 tail_ref nbias vss vss nmos_lvt l=40n nfin=80 $ the other side's 200 uA
Rdegen tail_pad tail_ref {700*rfactor} $ cuts the stage's low-frequency gain from 54 to 24 at tt, 1.7 to 2.7 dB of peaking over the corners
Cdegen tail_pad tail_ref {60f*cfactor} $ zero at 3.8 GHz, so the stage lifts the channel's loss near 7 GHz

* second stage
Rgain_p vdd gain_p {1.6k*rfactor} $ 115 uA per side puts the common mode near 0.5 V
Rgain_n vdd gain_n {1.6k*rfactor} $ 115 uA per side puts the common mode near 0.5 V
Nsecond_p1 gain_n pre_p tail2 vss nmos_lvt l=20n nfin=6 $ 30 fins per side at 4 uA each, small to keep the pre nodes fast
Nsecond_p2 gain_n pre_p tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_p3 gain_n pre_p tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_p4 gain_n pre_p tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_p5 gain_n pre_p tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_n1 gain_p pre_n tail2 vss nmos_lvt l=20n nfin=6 $ 30 fins per side at 4 uA each, small to keep the pre nodes fast
Nsecond_n2 gain_p pre_n tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_n3 gain_p pre_n tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_n4 gain_p pre_n tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Nsecond_n5 gain_p pre_n tail2 vss nmos_lvt l=20n nfin=6 $ one of five instances for matching
Ntail2_1 tail2 nbias vss vss nmos_lvt l=40n nfin=48 $ 250 uA in two halves
Ntail2_2 tail2 nbias vss vss nmos_lvt l=40n nfin=48 $ second half of the 250 uA tail

* third stage, drives the samplers
Rout_p vdd outp {1.0k*rfactor} $ 200 uA per side puts the sampler common mode near 0.5 V, and 1 kohm keeps the sampler load pole near 15 GHz
Rout_n vdd outn {1.0k*rfactor} $ 200 uA per side puts the sampler common mode near 0.5 V, and 1 kohm keeps the sampler load pole near 15 GHz
Nthird_p1 outn gain_p tail3 vss nmos_lvt l=20n nfin=10 $ 50 fins per side at 4 uA each give gm/id near 16 into 48 sampler fins
Nthird_p2 outn gain_p tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_p3 outn gain_p tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_p4 outn gain_p tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_p5 outn gain_p tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_n1 outp gain_n tail3 vss nmos_lvt l=20n nfin=10 $ 50 fins per side at 4 uA each give gm/id near 16 into 48 sampler fins
Nthird_n2 outp gain_n tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_n3 outp gain_n tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_n4 outp gain_n tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Nthird_n5 outp gain_n tail3 vss nmos_lvt l=20n nfin=10 $ one of five instances for matching
Ntail3_1 tail3 nbias vss vss nmos_lvt l=40n nfin=80 $ 420 uA in two halves
Ntail3_2 tail3 nbias vss vss nmos_lvt l=40n nfin=80 $ second half of the 420 uA tail

* converter, non-inverting half
Na_inp mirror_a outp tail_a vss nmos_lvt l=20n nfin=8 $ 8 fins add little to the 48 sampler fins
Na_inn amp_a outn tail_a vss nmos_lvt l=20n nfin=8 $ 8 fins add little to the 48 sampler fins
Na_mirror mirror_a mirror_a vdd vdd pmos_lvt l=20n nfin=8 $ mirror pole well above 14 GHz
Na_out amp_a mirror_a vdd vdd pmos_lvt l=20n nfin=8 $ equal to the mirror diode
Na_tail tail_a nbias vss vss nmos_lvt l=40n nfin=36 $ 86 uA slews amp_a across the inverter trip point in a few ps

* converter, inverting half
Nb_inp amp_b outp tail_b vss nmos_lvt l=20n nfin=8 $ same as the non-inverting half
Nb_inn mirror_b outn tail_b vss nmos_lvt l=20n nfin=8 $ same as the non-inverting half
Nb_mirror mirror_b mirror_b vdd vdd pmos_lvt l=20n nfin=8 $ same as the non-inverting half
Nb_out amp_b mirror_b vdd vdd pmos_lvt l=20n nfin=8 $ same as the non-inverting half
Nb_tail tail_b nbias vss vss nmos_lvt l=40n nfin=36 $ same as the non-inverting half

* first inverters
Na_inv_p mid_a amp_a vdd vdd pmos_lvt l=20n nfin=6 $ 6 to 2 raises the trip point toward the middle of the amp_a swing, which equalizes rise and fall delays
Na_inv_n mid_a amp_a vss vss nmos_lvt l=20n nfin=2 $ see the pmos beside it
Nb_inv_p mid_b amp_b vdd vdd pmos_lvt l=20n nfin=6 $ same as the non-inverting half
Nb_inv_n mid_b amp_b vss vss nmos_lvt l=20n nfin=2 $ same as the non-inverting half

* cross coupling
Nx_a_p mid_b mid_a vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins tie each edge to one fast and one slow mirror path, which holds skew within 0.5 ps over corners
Nx_a_n mid_b mid_a vss vss nmos_lvt l=20n nfin=3 $ see the pmos beside it
Nx_b_p mid_a mid_b vdd vdd pmos_lvt l=20n nfin=3 $ same as the other direction
Nx_b_n mid_a mid_b vss vss nmos_lvt l=20n nfin=3 $ same as the other direction

* output and its dummy
Nout_p data mid_a vdd vdd pmos_lvt l=20n nfin=6 $ drives the two edge detector inputs with edges near 4 ps
Nout_n data mid_a vss vss nmos_lvt l=20n nfin=4 $ drives the two edge detector inputs with edges near 4 ps
Ndummy_p data_b mid_b vdd vdd pmos_lvt l=20n nfin=6 $ loads mid_b as the output loads mid_a
Ndummy_n data_b mid_b vss vss nmos_lvt l=20n nfin=4 $ loads mid_b as the output loads mid_a
Nload1_p load1 data_b vdd vdd pmos_lvt l=20n nfin=3 $ copy of one edge detector input
Nload1_n load1 data_b vss vss nmos_lvt l=20n nfin=2 $ copy of one edge detector input
Nload2_p load2 data_b vdd vdd pmos_lvt l=20n nfin=3 $ copy of the other edge detector input
Nload2_n load2 data_b vss vss nmos_lvt l=20n nfin=2 $ copy of the other edge detector input

* wire loads
Cw_nbias nbias vss {wirecap*cfactor}
Cw_pgate pgate vss {wirecap*cfactor}
Cw_ksrc ksrc vss {wirecap*cfactor}
Cw_start start vss {wirecap*cfactor}
Cw_pbias pbias vss {wirecap*cfactor}
Cw_tail_pad tail_pad vss {wirecap*cfactor}
Cw_tail_ref tail_ref vss {wirecap*cfactor}
Cw_pre_p pre_p vss {wirecap*cfactor}
Cw_pre_n pre_n vss {wirecap*cfactor}
Cw_tail2 tail2 vss {wirecap*cfactor}
Cw_gain_p gain_p vss {wirecap*cfactor}
Cw_gain_n gain_n vss {wirecap*cfactor}
Cw_tail3 tail3 vss {wirecap*cfactor}
Cw_mirror_a mirror_a vss {wirecap*cfactor}
Cw_amp_a amp_a vss {wirecap*cfactor}
Cw_tail_a tail_a vss {wirecap*cfactor}
Cw_mirror_b mirror_b vss {wirecap*cfactor}
Cw_amp_b amp_b vss {wirecap*cfactor}
Cw_tail_b tail_b vss {wirecap*cfactor}
Cw_mid_a mid_a vss {wirecap*cfactor}
Cw_mid_b mid_b vss {wirecap*cfactor}
Cw_data_b data_b vss {wirecap*cfactor}
Cw_load1 load1 vss {wirecap*cfactor}
Cw_load2 load2 vss {wirecap*cfactor}
.ends input_stage
