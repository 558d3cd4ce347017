* Pixel logic through d_cosim

.subckt pixel_logic_cosim HIT CLK SHUTTER EQUALIZE LOAD RESET_N DIN DOUT T0 T1 T2 MASK TEN VDD VSS

* Inputs, sensed against VSS at half the supply
ainputs [%vd(HIT VSS) %vd(CLK VSS) %vd(SHUTTER VSS) %vd(EQUALIZE VSS) %vd(LOAD VSS) %vd(RESET_N VSS) %vd(DIN VSS)]
+ [hit_d clk_d shutter_d equalize_d load_d reset_n_d din_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Counter and configuration
* The vector order follows the port order of the module, inputs first.
alogic [hit_d clk_d shutter_d equalize_d load_d reset_n_d din_d] [dout_d t0_d t1_d t2_d mask_d ten_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pixel_logic.vvp"] delay=200p

* Outputs at the supply levels
aoutputs [dout_d t0_d t1_d t2_d mask_d ten_d] [DOUT T0 T1 T2 MASK TEN] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends pixel_logic_cosim
