* tdi_column: 16-stage charge-compensated TDI accumulator column, top level

* logic levels in and out of the sequencer
.model tdi_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n)
.model tdi_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
.model tdi_input_delay d_buffer(rise_delay=0.5n fall_delay=0.5n input_load=1f)
.model tdi_inv d_inverter(rise_delay=10p fall_delay=10p)
.model tdi_delay d_buffer(rise_delay=2n fall_delay=2n input_load=1f)
.model tdi_logic d_cosim(simulation="ivlng" sim_args=["tdi_ctrl.vvp"])

.subckt tdi_column vdd vss vinp vinn ibias clk phi1 phi1e phi2 rst_n test load
+ code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 vcmtest
+ outp outn vcm code6 code5 code4 code3 code2 code1 code0 done line_start read_valid

* sequencer, compiled from rtl/tdi_ctrl.sv into the run folder as tdi_ctrl.vvp
* clk reaches only the sequencer, so it is a logic-level pin. Icarus cannot step back in time, so
* every input reaches it 0.5 ns after its event; the column bench puts breakpoints just before those
* times in the trial reads. The delay alone still let ngspice take steps back past Icarus.
aclkdly clk d_clk tdi_input_delay
aadc [rst_n phi2 test load code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 dec]
+ [d_rst_n d_phi2 d_test d_load d_code_in6 d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_dec] tdi_adc
alogic [d_clk d_rst_n d_phi2 d_test d_load d_code_in6 d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_dec]
+ [d_sn16 d_sn15 d_sn14 d_sn13 d_sn12 d_sn11 d_sn10 d_sn9 d_sn8 d_sn7 d_sn6 d_sn5
+ d_sn4 d_sn3 d_sn2 d_sn1 d_sn0 d_ss16 d_ss15 d_ss14 d_ss13 d_ss12 d_ss11 d_ss10
+ d_ss9 d_ss8 d_ss7 d_ss6 d_ss5 d_ss4 d_ss3 d_ss2 d_ss1 d_ss0 d_tk d_cl16 d_cl15
+ d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3
+ d_cl2 d_cl1 d_cl0 d_st d_cr d_zs d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1
+ d_cb0 d_ce d_cs d_hd d_done d_line_start d_read_valid d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0] tdi_logic
adac [e_sn16 e_sn15 e_sn14 e_sn13 e_sn12 e_sn11 e_sn10 e_sn9 e_sn8 e_sn7 e_sn6 e_sn5
+ e_sn4 e_sn3 e_sn2 e_sn1 e_sn0 e_ss16 e_ss15 e_ss14 e_ss13 e_ss12 e_ss11 e_ss10
+ e_ss9 e_ss8 e_ss7 e_ss6 e_ss5 e_ss4 e_ss3 e_ss2 e_ss1 e_ss0 e_tk e_cl16 e_cl15
+ e_cl14 e_cl13 e_cl12 e_cl11 e_cl10 e_cl9 e_cl8 e_cl7 e_cl6 e_cl5 e_cl4 e_cl3
+ e_cl2 e_cl1 e_cl0 e_st e_cr e_zs e_cb6 e_cb5 e_cb4 e_cb3 e_cb2 e_cb1
+ e_cb0 e_ce e_cs e_hd e_done e_line_start e_read_valid e_code6 e_code5 e_code4 e_code3 e_code2
+ e_code1 e_code0]
+ [l_sn16 l_sn15 l_sn14 l_sn13 l_sn12 l_sn11 l_sn10 l_sn9 l_sn8 l_sn7 l_sn6 l_sn5
+ l_sn4 l_sn3 l_sn2 l_sn1 l_sn0 l_ss16 l_ss15 l_ss14 l_ss13 l_ss12 l_ss11 l_ss10
+ l_ss9 l_ss8 l_ss7 l_ss6 l_ss5 l_ss4 l_ss3 l_ss2 l_ss1 l_ss0 l_tk clr16 clr15
+ clr14 clr13 clr12 clr11 clr10 clr9 clr8 clr7 clr6 clr5 clr4 clr3
+ clr2 clr1 clr0 l_st l_cr l_zs l_cb6 l_cb5 l_cb4 l_cb3 l_cb2 l_cb1
+ l_cb0 l_ce l_cs l_hd done line_start read_valid code6 code5 code4 code3 code2
+ code1 code0] tdi_dac

* the sequencer's outputs move 2 ns after its clock edge, away from its own step
adelay_sn16 d_sn16 e_sn16 tdi_delay
adelay_sn15 d_sn15 e_sn15 tdi_delay
adelay_sn14 d_sn14 e_sn14 tdi_delay
adelay_sn13 d_sn13 e_sn13 tdi_delay
adelay_sn12 d_sn12 e_sn12 tdi_delay
adelay_sn11 d_sn11 e_sn11 tdi_delay
adelay_sn10 d_sn10 e_sn10 tdi_delay
adelay_sn9 d_sn9 e_sn9 tdi_delay
adelay_sn8 d_sn8 e_sn8 tdi_delay
adelay_sn7 d_sn7 e_sn7 tdi_delay
adelay_sn6 d_sn6 e_sn6 tdi_delay
adelay_sn5 d_sn5 e_sn5 tdi_delay
adelay_sn4 d_sn4 e_sn4 tdi_delay
adelay_sn3 d_sn3 e_sn3 tdi_delay
adelay_sn2 d_sn2 e_sn2 tdi_delay
adelay_sn1 d_sn1 e_sn1 tdi_delay
adelay_sn0 d_sn0 e_sn0 tdi_delay
adelay_ss16 d_ss16 e_ss16 tdi_delay
adelay_ss15 d_ss15 e_ss15 tdi_delay
adelay_ss14 d_ss14 e_ss14 tdi_delay
adelay_ss13 d_ss13 e_ss13 tdi_delay
adelay_ss12 d_ss12 e_ss12 tdi_delay
adelay_ss11 d_ss11 e_ss11 tdi_delay
adelay_ss10 d_ss10 e_ss10 tdi_delay
adelay_ss9 d_ss9 e_ss9 tdi_delay
adelay_ss8 d_ss8 e_ss8 tdi_delay
adelay_ss7 d_ss7 e_ss7 tdi_delay
adelay_ss6 d_ss6 e_ss6 tdi_delay
adelay_ss5 d_ss5 e_ss5 tdi_delay
adelay_ss4 d_ss4 e_ss4 tdi_delay
adelay_ss3 d_ss3 e_ss3 tdi_delay
adelay_ss2 d_ss2 e_ss2 tdi_delay
adelay_ss1 d_ss1 e_ss1 tdi_delay
adelay_ss0 d_ss0 e_ss0 tdi_delay
adelay_tk d_tk e_tk tdi_delay
adelay_cl16 d_cl16 e_cl16 tdi_delay
adelay_cl15 d_cl15 e_cl15 tdi_delay
adelay_cl14 d_cl14 e_cl14 tdi_delay
adelay_cl13 d_cl13 e_cl13 tdi_delay
adelay_cl12 d_cl12 e_cl12 tdi_delay
adelay_cl11 d_cl11 e_cl11 tdi_delay
adelay_cl10 d_cl10 e_cl10 tdi_delay
adelay_cl9 d_cl9 e_cl9 tdi_delay
adelay_cl8 d_cl8 e_cl8 tdi_delay
adelay_cl7 d_cl7 e_cl7 tdi_delay
adelay_cl6 d_cl6 e_cl6 tdi_delay
adelay_cl5 d_cl5 e_cl5 tdi_delay
adelay_cl4 d_cl4 e_cl4 tdi_delay
adelay_cl3 d_cl3 e_cl3 tdi_delay
adelay_cl2 d_cl2 e_cl2 tdi_delay
adelay_cl1 d_cl1 e_cl1 tdi_delay
adelay_cl0 d_cl0 e_cl0 tdi_delay
adelay_st d_st e_st tdi_delay
adelay_cr d_cr e_cr tdi_delay
adelay_zs d_zs e_zs tdi_delay
adelay_cb6 d_cb6 e_cb6 tdi_delay
adelay_cb5 d_cb5 e_cb5 tdi_delay
adelay_cb4 d_cb4 e_cb4 tdi_delay
adelay_cb3 d_cb3 e_cb3 tdi_delay
adelay_cb2 d_cb2 e_cb2 tdi_delay
adelay_cb1 d_cb1 e_cb1 tdi_delay
adelay_cb0 d_cb0 e_cb0 tdi_delay
adelay_ce d_ce e_ce tdi_delay
adelay_cs d_cs e_cs tdi_delay
adelay_hd d_hd e_hd tdi_delay
adelay_done d_done e_done tdi_delay
adelay_line_start d_line_start e_line_start tdi_delay
adelay_read_valid d_read_valid e_read_valid tdi_delay
adelay_code6 d_code6 e_code6 tdi_delay
adelay_code5 d_code5 e_code5 tdi_delay
adelay_code4 d_code4 e_code4 tdi_delay
adelay_code3 d_code3 e_code3 tdi_delay
adelay_code2 d_code2 e_code2 tdi_delay
adelay_code1 d_code1 e_code1 tdi_delay
adelay_code0 d_code0 e_code0 tdi_delay

* clears are levels held over a whole line, so they need no phase and come from the sequencer
aclrinv0 e_cl0 d_clb0 tdi_inv
aclrinv1 e_cl1 d_clb1 tdi_inv
aclrinv2 e_cl2 d_clb2 tdi_inv
aclrinv3 e_cl3 d_clb3 tdi_inv
aclrinv4 e_cl4 d_clb4 tdi_inv
aclrinv5 e_cl5 d_clb5 tdi_inv
aclrinv6 e_cl6 d_clb6 tdi_inv
aclrinv7 e_cl7 d_clb7 tdi_inv
aclrinv8 e_cl8 d_clb8 tdi_inv
aclrinv9 e_cl9 d_clb9 tdi_inv
aclrinv10 e_cl10 d_clb10 tdi_inv
aclrinv11 e_cl11 d_clb11 tdi_inv
aclrinv12 e_cl12 d_clb12 tdi_inv
aclrinv13 e_cl13 d_clb13 tdi_inv
aclrinv14 e_cl14 d_clb14 tdi_inv
aclrinv15 e_cl15 d_clb15 tdi_inv
aclrinv16 e_cl16 d_clb16 tdi_inv
aclrb [d_clb16 d_clb15 d_clb14 d_clb13 d_clb12 d_clb11 d_clb10 d_clb9 d_clb8 d_clb7 d_clb6 d_clb5 d_clb4 d_clb3 d_clb2 d_clb1 d_clb0]
+ [clr_b16 clr_b15 clr_b14 clr_b13 clr_b12 clr_b11 clr_b10 clr_b9 clr_b8 clr_b7 clr_b6 clr_b5 clr_b4 clr_b3 clr_b2 clr_b1 clr_b0] tdi_dac

* bias and VCM
xbias vdd vss ibias iota vcm bias

* integrator
xota vdd vss inp inn outp outn vcm iota hold p1 p1_b p2 p2_b ota
xsamp vdd vss vinp vinn inp inn vcm str str_b crs crs_b p2 p2_b shz shz_b rst rst_b sampler
xarr vdd vss inp inn outp outn
+ seln0 seln_b0 sels0 sels_b0 clr0 clr_b0
+ seln1 seln_b1 sels1 sels_b1 clr1 clr_b1
+ seln2 seln_b2 sels2 sels_b2 clr2 clr_b2
+ seln3 seln_b3 sels3 sels_b3 clr3 clr_b3
+ seln4 seln_b4 sels4 sels_b4 clr4 clr_b4
+ seln5 seln_b5 sels5 sels_b5 clr5 clr_b5
+ seln6 seln_b6 sels6 sels_b6 clr6 clr_b6
+ seln7 seln_b7 sels7 sels_b7 clr7 clr_b7
+ seln8 seln_b8 sels8 sels_b8 clr8 clr_b8
+ seln9 seln_b9 sels9 sels_b9 clr9 clr_b9
+ seln10 seln_b10 sels10 sels_b10 clr10 clr_b10
+ seln11 seln_b11 sels11 sels_b11 clr11 clr_b11
+ seln12 seln_b12 sels12 sels_b12 clr12 clr_b12
+ seln13 seln_b13 sels13 sels_b13 clr13 clr_b13
+ seln14 seln_b14 sels14 sels_b14 clr14 clr_b14
+ seln15 seln_b15 sels15 sels_b15 clr15 clr_b15
+ seln16 seln_b16 sels16 sels_b16 clr16 clr_b16 hold_array
xcb vdd vss inp inn outp outn vcm
+ en0 en_b0 en1 en_b1 en2 en_b2 en3 en_b3 en4 en_b4 en5 en_b5 en6 en_b6
+ p2 p2_b p1 cb_bank
xcmp vdd vss outp outn vcmtest vcm track track_b strobe swap swap_b dec comparator

* phase drivers
xd_p1 vdd vss phi1 vdd p1 p1_b driver
xd_p2 vdd vss phi2 vdd p2 p2_b driver
xd_rst vdd vss phi1e vdd rst rst_b driver
xd_str vdd vss phi1 l_st str str_b driver
xd_crs vdd vss phi1 l_cr crs crs_b driver
xd_shz vdd vss phi1 l_zs shz shz_b driver
xd_hold vdd vss vdd l_hd hold hold_b driver

* holding capacitor selects, access in phi2
xd_seln0 vdd vss phi2 l_sn0 seln0 seln_b0 driver
xd_sels0 vdd vss phi2 l_ss0 sels0 sels_b0 driver
xd_seln1 vdd vss phi2 l_sn1 seln1 seln_b1 driver
xd_sels1 vdd vss phi2 l_ss1 sels1 sels_b1 driver
xd_seln2 vdd vss phi2 l_sn2 seln2 seln_b2 driver
xd_sels2 vdd vss phi2 l_ss2 sels2 sels_b2 driver
xd_seln3 vdd vss phi2 l_sn3 seln3 seln_b3 driver
xd_sels3 vdd vss phi2 l_ss3 sels3 sels_b3 driver
xd_seln4 vdd vss phi2 l_sn4 seln4 seln_b4 driver
xd_sels4 vdd vss phi2 l_ss4 sels4 sels_b4 driver
xd_seln5 vdd vss phi2 l_sn5 seln5 seln_b5 driver
xd_sels5 vdd vss phi2 l_ss5 sels5 sels_b5 driver
xd_seln6 vdd vss phi2 l_sn6 seln6 seln_b6 driver
xd_sels6 vdd vss phi2 l_ss6 sels6 sels_b6 driver
xd_seln7 vdd vss phi2 l_sn7 seln7 seln_b7 driver
xd_sels7 vdd vss phi2 l_ss7 sels7 sels_b7 driver
xd_seln8 vdd vss phi2 l_sn8 seln8 seln_b8 driver
xd_sels8 vdd vss phi2 l_ss8 sels8 sels_b8 driver
xd_seln9 vdd vss phi2 l_sn9 seln9 seln_b9 driver
xd_sels9 vdd vss phi2 l_ss9 sels9 sels_b9 driver
xd_seln10 vdd vss phi2 l_sn10 seln10 seln_b10 driver
xd_sels10 vdd vss phi2 l_ss10 sels10 sels_b10 driver
xd_seln11 vdd vss phi2 l_sn11 seln11 seln_b11 driver
xd_sels11 vdd vss phi2 l_ss11 sels11 sels_b11 driver
xd_seln12 vdd vss phi2 l_sn12 seln12 seln_b12 driver
xd_sels12 vdd vss phi2 l_ss12 sels12 sels_b12 driver
xd_seln13 vdd vss phi2 l_sn13 seln13 seln_b13 driver
xd_sels13 vdd vss phi2 l_ss13 sels13 sels_b13 driver
xd_seln14 vdd vss phi2 l_sn14 seln14 seln_b14 driver
xd_sels14 vdd vss phi2 l_ss14 sels14 sels_b14 driver
xd_seln15 vdd vss phi2 l_sn15 seln15 seln_b15 driver
xd_sels15 vdd vss phi2 l_ss15 sels15 sels_b15 driver
xd_seln16 vdd vss phi2 l_sn16 seln16 seln_b16 driver
xd_sels16 vdd vss phi2 l_ss16 sels16 sels_b16 driver

* Cb bits, connected in phi2
xd_cb0 vdd vss phi2 l_cb0 en0 en_b0 driver
xd_cb1 vdd vss phi2 l_cb1 en1 en_b1 driver
xd_cb2 vdd vss phi2 l_cb2 en2 en_b2 driver
xd_cb3 vdd vss phi2 l_cb3 en3 en_b3 driver
xd_cb4 vdd vss phi2 l_cb4 en4 en_b4 driver
xd_cb5 vdd vss phi2 l_cb5 en5 en_b5 driver
xd_cb6 vdd vss phi2 l_cb6 en6 en_b6 driver

* comparator strobes, inputs swapped between the two, and its track of the output
xd_strobe vdd vss vdd l_ce strobe strobe_b driver
xd_swap vdd vss vdd l_cs swap swap_b driver
xd_track vdd vss vdd l_tk track track_b driver
.ends tdi_column
