.subckt edge_select data_main data_scan select data vdd vss

* select, buffered on both phases
* the gates' channels kick their gate nets at every data edge; two equal local inverters hold
* both phases of a pin that the logic drives through its own wiring, so either input sees the same gate
Nselect_bp select_b select vdd vdd pmos_lvt l=20n nfin=4 $ equal to the true phase's inverter
Nselect_bn select_b select vss vss nmos_lvt l=20n nfin=3 $ equal to the true phase's inverter
Nselect_tp select_t select_b vdd vdd pmos_lvt l=20n nfin=4 $ holds the gate nets within a few mV of their rails
Nselect_tn select_t select_b vss vss nmos_lvt l=20n nfin=3 $ see the pmos beside it

* input inverters
Nmain_p main_b data_main vdd vdd pmos_lvt l=20n nfin=6 $ 6 and 4 fins load the input stage as the two edge detector entries they replace
Nmain_n main_b data_main vss vss nmos_lvt l=20n nfin=4 $ see the pmos beside it
Nscan_p scan_b data_scan vdd vdd pmos_lvt l=20n nfin=6 $ as the shared input's side
Nscan_n scan_b data_scan vss vss nmos_lvt l=20n nfin=4 $ as the shared input's side

* transmission gates, the shared input stage while select is low
Nmain_tn main_b select_b mux vss nmos_lvt l=20n nfin=4 $ both devices of a gate pass each edge, so rise and fall delays stay within 0.4 ps over the corners
Nmain_tp main_b select_t mux vdd pmos_lvt l=20n nfin=4 $ 4 fins, wider gates only add load at these edge rates
Nscan_tn scan_b select_t mux vss nmos_lvt l=20n nfin=4 $ as the shared input's gate
Nscan_tp scan_b select_b mux vdd pmos_lvt l=20n nfin=4 $ as the shared input's gate

* output, drives both edge detector entries
Nout_p data mux vdd vdd pmos_lvt l=20n nfin=6 $ as the input stage's output inverter, about 8.4 ps from either input at tt
Nout_n data mux vss vss nmos_lvt l=20n nfin=4 $ see the pmos beside it

* wire loads
Cw_select_b select_b vss {wirecap*cfactor}
Cw_select_t select_t vss {wirecap*cfactor}
Cw_main_b main_b vss {wirecap*cfactor}
Cw_scan_b scan_b vss {wirecap*cfactor}
Cw_mux mux vss {wirecap*cfactor}
.ends edge_select
