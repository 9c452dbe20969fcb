* eucvec_dec_cosim: the decoder RTL in d_cosim (Icarus), a bench model, not IP
.subckt eucvec_dec_cosim CLK RSTN PH5 PH4 PH3 PH2 PH1 PH0 TM TSEL CI6 CI5 CI4 CI3 CI2 CI1 CI0
+ CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 EIP EIN EIT EQP EQN EQT VDDD VSSD

* inputs: adc_bridges, threshold vdd/2, 10 ps each
ain [%vd(CLK VSSD) %vd(RSTN VSSD) %vd(PH5 VSSD) %vd(PH4 VSSD) %vd(PH3 VSSD) %vd(PH2 VSSD)
+ %vd(PH1 VSSD) %vd(PH0 VSSD) %vd(TM VSSD) %vd(TSEL VSSD)]
+ [d_clk d_rstn d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_tm d_tsel] dec_in
.model dec_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the decoder, from build/dec.vvp: make dec first, or ngspice can hang
adec [d_clk d_rstn d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_tm d_tsel]
+ [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0
+ d_eip d_ein d_eit d_eqp d_eqn d_eqt] dec_rtl
.model dec_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/dec.vvp"] delay=300p

* outputs: dac_bridges, 0 / vdd with 100 ps edges; an X drives vdd/2
aout [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0
+ d_eip d_ein d_eit d_eqp d_eqn d_eqt]
+ [%vd(o_ci6 VSSD) %vd(o_ci5 VSSD) %vd(o_ci4 VSSD) %vd(o_ci3 VSSD) %vd(o_ci2 VSSD)
+ %vd(o_ci1 VSSD) %vd(o_ci0 VSSD) %vd(o_cq6 VSSD) %vd(o_cq5 VSSD) %vd(o_cq4 VSSD)
+ %vd(o_cq3 VSSD) %vd(o_cq2 VSSD) %vd(o_cq1 VSSD) %vd(o_cq0 VSSD) %vd(o_eip VSSD)
+ %vd(o_ein VSSD) %vd(o_eit VSSD) %vd(o_eqp VSSD) %vd(o_eqn VSSD) %vd(o_eqt VSSD)] dec_out
.model dec_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* 1 kohm output drive, one a pin
rci6 o_ci6 CI6 1k
rci5 o_ci5 CI5 1k
rci4 o_ci4 CI4 1k
rci3 o_ci3 CI3 1k
rci2 o_ci2 CI2 1k
rci1 o_ci1 CI1 1k
rci0 o_ci0 CI0 1k
rcq6 o_cq6 CQ6 1k
rcq5 o_cq5 CQ5 1k
rcq4 o_cq4 CQ4 1k
rcq3 o_cq3 CQ3 1k
rcq2 o_cq2 CQ2 1k
rcq1 o_cq1 CQ1 1k
rcq0 o_cq0 CQ0 1k
reip o_eip EIP 1k
rein o_ein EIN 1k
reit o_eit EIT 1k
reqp o_eqp EQP 1k
reqn o_eqn EQN 1k
reqt o_eqt EQT 1k
.ends eucvec_dec_cosim
