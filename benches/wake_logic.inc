* wake_logic.inc -- the lna_wake sequencer (rtl/lna_wake.sv) in a transistor
* bench, through XSPICE d_cosim running Icarus (build it first: make rtl).
*
* Nodes in  : clk_in rst_n_in pd_req_in      analog, rail to rail 0..{vdd}
* Nodes out : seq_pd seq_fs seq_ready         analog, dac_bridge 0/{vdd},
*                                             100 ps rise and fall
* Chain     : adc_bridge -> d_cosim -> dac_bridge, one vector each way.
*   ivlng maps the module's inputs, then its outputs, each in declaration
*   order: [clk rst_n pd_req] and [pd fs ready].
* Thresholds: in_low = in_high = vdd/2, so an input is never X on its
*   way through (0 -> x -> 1 would be two posedges to Verilog).
* Delays    : XSPICE event delays default to 1 ns each, which would put
*   about 2 ns of latency that no real gate has between a clock edge and
*   the outputs; 50 ps, near a standard-cell flop's clk-to-q, is used for
*   every one (d_cosim needs a delay above zero to place its outputs).
* Note      : a bridge output is 0 V at the operating point, before the
*   logic acts: seq_pd and seq_fs read 0 in .op/.ac/.noise and in the
*   first ~0.2 ns of a transient, then rise as the request is seen.
* sim_args  : $ROOT is replaced by signoff, which also links the .vvp into
*   the run folder (ngspice lowers the case of sim_args paths).

awake_adc [clk_in rst_n_in pd_req_in] [wake_d_clk wake_d_rst_n wake_d_pd_req]
+ wake_adc
.model wake_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p)

awake_cosim [wake_d_clk wake_d_rst_n wake_d_pd_req]
+ [wake_d_pd wake_d_fs wake_d_ready] wake_cosim
.model wake_cosim d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/lna_wake.vvp"] delay=50p)

awake_dac [wake_d_pd wake_d_fs wake_d_ready] [seq_pd seq_fs seq_ready]
+ wake_dac
.model wake_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)
