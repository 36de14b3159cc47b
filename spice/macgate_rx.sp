.subckt macgate_rx pad vddq vdd vss odt_en vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 edge_vref_code0 edge_vref_code1 edge_vref_code2 edge_vref_code3 edge_vref_code4 edge_vref_code5 edge_select dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 trim0 trim1 trim2 trim3 phase_sel gate_en rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 clk_rx

* data path
Xterm pad odt_en vddq vss pad_term
Xvref vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref vdd vss vref_dac
Xin pad vref outp outn data_main vdd vss input_stage

* edge path
* outside an eye scan the shared input stage also feeds the edge detector, so no offset between two
* stages parts the edge threshold from the samplers'. while a scan moves vref_code, edge_select
* hands the detector to a second input stage on its own ladder at the trained edge_vref_code, which
* keeps the ring locked to the data; its copy of the stage gives that path the same gain and delay
Xvref_edge edge_vref_code0 edge_vref_code1 edge_vref_code2 edge_vref_code3 edge_vref_code4 edge_vref_code5 vref_edge vdd vss vref_dac
Xin_edge pad vref_edge outp_edge outn_edge data_scan vdd vss input_stage
Xselect data_main data_scan edge_select data vdd vss edge_select

* clock recovery
Xedge data replica gate_en pulse late vdd vss edge_detector
Xring rail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss gated_ring
Xdac dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 rail replica trimrail vdd vss ring_dac
Xtrim ph0 ph2 ph4 ph6 trimrail trim0 trim1 trim2 trim3 phase_sel clk0 clk1 clk2 clk3 clkdiv vdd vss clock_trim

* samplers and demultiplexer
Xs0 outp outn clk0 q0 vdd vss sampler
Xs1 outp outn clk1 q1 vdd vss sampler
Xs2 outp outn clk2 q2 vdd vss sampler
Xs3 outp outn clk3 q3 vdd vss sampler
Xdmx q0 q1 q2 q3 clk0 clk1 clk2 clk3 clkdiv rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 clk_rx vdd vss demux

Cw_vref vref vss {wirecap*cfactor}
Cw_outp outp vss {wirecap*cfactor}
Cw_outn outn vss {wirecap*cfactor}
Cw_data_main data_main vss {wirecap*cfactor}
Cw_vref_edge vref_edge vss {wirecap*cfactor}
Cw_outp_edge outp_edge vss {wirecap*cfactor}
Cw_outn_edge outn_edge vss {wirecap*cfactor}
Cw_data_scan data_scan vss {wirecap*cfactor}
Cw_data data vss {wirecap*cfactor}
Cw_pulse pulse vss {wirecap*cfactor}
Cw_late late vss {wirecap*cfactor}
Cw_rail rail vss {wirecap*cfactor}
Cw_replica replica vss {wirecap*cfactor}
Cw_trimrail trimrail vss {wirecap*cfactor}
Cw_ph0 ph0 vss {wirecap*cfactor}
Cw_ph1 ph1 vss {wirecap*cfactor}
Cw_ph2 ph2 vss {wirecap*cfactor}
Cw_ph3 ph3 vss {wirecap*cfactor}
Cw_ph4 ph4 vss {wirecap*cfactor}
Cw_ph5 ph5 vss {wirecap*cfactor}
Cw_ph6 ph6 vss {wirecap*cfactor}
Cw_ph7 ph7 vss {wirecap*cfactor}
Cw_clk0 clk0 vss {wirecap*cfactor}
Cw_clk1 clk1 vss {wirecap*cfactor}
Cw_clk2 clk2 vss {wirecap*cfactor}
Cw_clk3 clk3 vss {wirecap*cfactor}
Cw_clkdiv clkdiv vss {wirecap*cfactor}
Cw_q0 q0 vss {wirecap*cfactor}
Cw_q1 q1 vss {wirecap*cfactor}
Cw_q2 q2 vss {wirecap*cfactor}
Cw_q3 q3 vss {wirecap*cfactor}
.ends macgate_rx
