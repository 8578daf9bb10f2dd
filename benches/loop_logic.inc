* INTERFACE
* Expects nets fdiv ref rstn lock_ok tune_ok (inputs), p0 p1 p2 p3 lock gate_en (outputs),
* vdd and vss, and the string .param loop_logic_vvp with the path of the image that
* apafrac/rtlsim.py builds (it writes that .param line as loop_logic.param beside the image).
* ngspice folds the path to lower case, and a path it cannot open does not stop the run
* but can hang ngspice on exit, so check that the image exists before the run starts.

* D_COSIM MODEL
* The Verilog sees one input and one output vector, first node as the most significant bit.
.model loop_logic_cosim d_cosim simulation="ivlng" sim_args=[{loop_logic_vvp}] delay=10p
.model loop_logic_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model loop_logic_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

Aloop_logic [ll_fdiv_d ll_ref_d ll_rstn_d ll_lock_ok_d ll_tune_ok_d]
+ [ll_p3_d ll_p2_d ll_p1_d ll_p0_d ll_lock_d ll_gate_en_d] loop_logic_cosim

* INPUTS
Xll_in_fdiv ll_fdiv fdiv vdd vss sg13g2_buf_1          $ one flop clock pin of load
Xll_in_ref ll_ref ref vdd vss sg13g2_buf_1             $ one flop clock pin of load
Xll_in_rstn ll_rstn rstn vdd vss sg13g2_buf_1          $ reset tree root, smallest load
Xll_in_lock_ok ll_lock_ok lock_ok vdd vss sg13g2_buf_1 $ one flop D pin of load
Xll_in_tune_ok ll_tune_ok tune_ok vdd vss sg13g2_buf_1 $ one synchroniser D pin of load
All_in [ll_fdiv ll_ref ll_rstn ll_lock_ok ll_tune_ok]
+ [ll_fdiv_d ll_ref_d ll_rstn_d ll_lock_ok_d ll_tune_ok_d] loop_logic_to_digital

* OUTPUTS
All_out [ll_p3_d ll_p2_d ll_p1_d ll_p0_d ll_lock_d ll_gate_en_d]
+ [ll_p3 ll_p2 ll_p1 ll_p0 ll_lock ll_gate_en] loop_logic_to_analog
Xll_out_p0 p0 ll_p0 vdd vss sg13g2_buf_2                $ MMD modulus pin and route
Xll_out_p1 p1 ll_p1 vdd vss sg13g2_buf_2                $ MMD modulus pin and route
Xll_out_p2 p2 ll_p2 vdd vss sg13g2_buf_2                $ MMD modulus pin and route
Xll_out_p3 p3 ll_p3 vdd vss sg13g2_buf_2                $ MMD modulus pin and route
Xll_out_lock lock ll_lock vdd vss sg13g2_buf_1          $ status register only
Xll_out_gate_en gate_en ll_gate_en vdd vss sg13g2_buf_2 $ four out_gate enable pins

* WIRE LOADS
Cw_p0 p0 vss 4f
Cw_p1 p1 vss 4f
Cw_p2 p2 vss 4f
Cw_p3 p3 vss 4f
Cw_lock lock vss 2f
Cw_gate_en gate_en vss 8f
