* LATOS top level: oscillator, tuned buffer, bank, detector, holds, comparator and calibration logic

* Logic view of latos_cal, compiled by 'make rtl'. The bridges stand only on the digital
* side of the kit cells, so every analog control is driven by a transistor-level cell. The
* drivers are inverters fed with the inverted logic outputs, and the digital pins meet the
* logic at its own bridges, which keeps the whole-circuit run short.
.model latos_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/latos_cal"]
.model latos_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model latos_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p

.subckt latos vdd_osc vdd_buf vdd_cal vdd_dig vss xi xo tank ibias trim3 trim2 trim1 trim0
+ clk rst_n en man code_in3 code_in2 code_in1 code_in0 code3 code2 code1 code0 done

* bias reference
Xbias ibias vss bias_ref

* calibration logic
Ato_logic [clk rst_n en man code_in3 code_in2 code_in1 code_in0 dec]
+ [d_clk d_rst d_en d_man d_ci3 d_ci2 d_ci1 d_ci0 d_dec] latos_to_logic
Acal [d_clk d_rst d_en d_man d_ci3 d_ci2 d_ci1 d_ci0 d_dec]
+ [d_c3 d_c2 d_c1 d_c0 d_done d_cal_on d_track_a d_track_b d_straight d_swapped d_strobe] latos_cal_logic
Afrom_logic [d_c3 d_c2 d_c1 d_c0 d_done] [code3 code2 code1 code0 done] latos_from_logic
Afrom_logic_b [~d_c3 ~d_c2 ~d_c1 ~d_c0 ~d_cal_on ~d_track_a ~d_track_b ~d_straight ~d_swapped ~d_strobe]
+ [l_c3_b l_c2_b l_c1_b l_c0_b l_cal_on_b l_track_a_b l_track_b_b l_straight_b l_swapped_b l_strobe_b] latos_from_logic

* bank drivers on the buffer supply
Xdrv_b3 b3 l_c3_b vdd_buf vss sg13g2_inv_1
Xdrv_b2 b2 l_c2_b vdd_buf vss sg13g2_inv_1
Xdrv_b1 b1 l_c1_b vdd_buf vss sg13g2_inv_1
Xdrv_b0 b0 l_c0_b vdd_buf vss sg13g2_inv_1

* calibrator drivers
Xdrv_on cal_on l_cal_on_b vdd_cal vss sg13g2_inv_1
Xdrv_ta track_a l_track_a_b vdd_cal vss sg13g2_inv_1
Xdrv_tb track_b l_track_b_b vdd_cal vss sg13g2_inv_1
Xdrv_st straight l_straight_b vdd_cal vss sg13g2_inv_1
Xdrv_sw swapped l_swapped_b vdd_cal vss sg13g2_inv_1
Xdrv_sb strobe l_strobe_b vdd_cal vss sg13g2_inv_1

* enable for the oscillator and buffer
Xen_a en_a en vdd_osc vss sg13g2_buf_1

* oscillator and buffer
Xosc xi xo osc en_a ibias trim3 trim2 trim1 trim0 vdd_osc vss pierce_osc
Xbuf osc tank en_a ibias vdd_buf vss tuned_buffer
Xbank tank b3 b2 b1 b0 vdd_buf vss cap_bank

* calibrator
Xdet tank env cal_on ibias vdd_cal vss env_detector
Xhold_a env hold_a track_a cal_on vdd_cal vss track_hold
Xhold_b env hold_b track_b cal_on vdd_cal vss track_hold
Xcmp hold_a hold_b strobe straight swapped dec vdd_cal vss strongarm

* wire loads between blocks
XCW_osc osc vss cparasitic c=10f
XCW_env env vss cparasitic c=15f
XCW_ha hold_a vss cparasitic c=5f
XCW_hb hold_b vss cparasitic c=5f
.ends latos
