* bhatherm
* the deck includes build/rtl/bhatherm_ctrl_logic.spice, the controller synthesised to xspice gates

.subckt bhatherm_driver a y vdd vss
* controller output cell, the output stage of a sky130_fd_sc_hd buf_2
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.16 pd=3.16
.ends

.subckt bhatherm vdd vss clk rst_n en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bs

* phases
xclkgen vdd vss clk phi1 phi1_b phi2 phi2_b phi1e phi1e_b phi2e phi2e_b ckc strobe clkgen

* controller, synthesised gates through bridges
.model bhatherm_to_logic adc_bridge(in_low=0.7 in_high=0.9)
.model bhatherm_to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
* the output cells invert, so their bridge does too
.model bhatherm_to_driver dac_bridge(out_low={vdd} out_high=0 t_rise=2n t_fall=2n)
ain [ckc rst_n en d trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+ [ckc_d rst_n_d en_d d_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] bhatherm_to_logic
xctrl ckc_d rst_n_d en_d d_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ pre_d run_d int_rst_d bs_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pd_d
+ dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d
+ bhatherm_ctrl_logic
aout [pre_d run_d int_rst_d bs_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pd_d]
+ [pre_l run_l int_rst_l bs_l sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l pd_l] bhatherm_to_driver
* dout and valid feed only the chip's logic, so they leave as logic levels
aport [valid_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [valid dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] bhatherm_to_analog

* controller output cells
xdpre pre_l pre vdd vss bhatherm_driver
xdrun run_l run vdd vss bhatherm_driver
xdrst int_rst_l int_rst vdd vss bhatherm_driver
xdbs bs_l bs vdd vss bhatherm_driver
xdsel0 sel0_l sel0 vdd vss bhatherm_driver
xdsel1 sel1_l sel1 vdd vss bhatherm_driver
xdsel2 sel2_l sel2 vdd vss bhatherm_driver
xdsel3 sel3_l sel3 vdd vss bhatherm_driver
xdsel4 sel4_l sel4 vdd vss bhatherm_driver
xdsel5 sel5_l sel5 vdd vss bhatherm_driver
xdsel6 sel6_l sel6 vdd vss bhatherm_driver
xdsel7 sel7_l sel7 vdd vss bhatherm_driver
xdpd pd_l pd vdd vss bhatherm_driver

* analog core
xfe vdd vss pre pd run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2 frontend
xbias vdd vss ib1 ib2 vcm vbn vbp vcp bias
xdac vdd vss e_l e_r bs run phi1 phi1_b phi2 phi2_b sp sn dac
xint vdd vss sp sn outp outn intp intn vcm vbn vbp vcp run int_rst phi1e phi1e_b phi2e phi2e_b integrator
xcmp vdd vss intp intn strobe int_rst run d comparator

* estimated wire loads
cw_e_l e_l vss 12f
cw_e_r e_r vss 12f
cw_sp sp vss 4f
cw_sn sn vss 4f
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_intp intp vss 5f
cw_intn intn vss 5f
cw_phi1 phi1 vss 30f
cw_phi1_b phi1_b vss 30f
cw_phi2 phi2 vss 40f
cw_phi2_b phi2_b vss 40f
cw_phi1e phi1e vss 10f
cw_phi1e_b phi1e_b vss 10f
cw_phi2e phi2e vss 10f
cw_phi2e_b phi2e_b vss 10f
cw_ckc ckc vss 10f
cw_strobe strobe vss 8f
cw_d d vss 5f
cw_bs bs vss 25f
cw_pre pre vss 15f
cw_pd pd vss 10f
cw_run run vss 25f
cw_int_rst int_rst vss 15f
cw_sel0 sel0 vss 10f
cw_sel1 sel1 vss 10f
cw_sel2 sel2 vss 10f
cw_sel3 sel3 vss 10f
cw_sel4 sel4 vss 10f
cw_sel5 sel5 vss 10f
cw_sel6 sel6 vss 10f
cw_sel7 sel7 vss 10f
cw_ib1 ib1 vss 8f
cw_ib2 ib2 vss 8f
cw_vcm vcm vss 10f

.ends
