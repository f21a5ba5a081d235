* ============================================================================
* wake_logic.inc  --  lna_wake in a transistor bench through d_cosim
* ============================================================================

* Both thresholds sit at vdd/2 so that an input never passes through X,
* which Verilog would count as a second edge.
awake_adc [clk_in rst_n_in pd_req_in] [wake_d_clk wake_d_rst_n wake_d_pd_req]
+ wake_adc
.model wake_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p)

* XSPICE delays default to 1 ns, so each is set near a flop's clock-to-output.
awake_cosim [wake_d_clk wake_d_rst_n wake_d_pd_req]
+ [wake_d_pd wake_d_fs wake_d_ready] wake_cosim
.model wake_cosim d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/lna_wake.vvp"] delay=50p)

awake_dac [wake_d_pd wake_d_fs wake_d_ready] [seq_pd seq_fs seq_ready]
+ wake_dac
.model wake_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)
