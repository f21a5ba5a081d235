* ============================================================================
* wake.inc  --  power-down release with a tone, sequencer in d_cosim, either mode
* ============================================================================

.include benches/board.inc
.include benches/wake_logic.inc

* -40 dBm available at 868 MHz from 50 ohm
RS    port  src   50
VIN   port  0     sin(0 6.325m 868meg)

* 32 MHz bench clock, edges every 31.25 ns from 6.25 ns
VCLK  clk_src 0   pulse(0 {vdd} 6.25n 100p 100p 15.525n 31.25n)
RCLK  clk_src clk_a 100
XBCLK clk_in  clk_a vdd 0 sg13g2_buf_1

* power-down request, released 1 ns after the clock edge at 100 ns
VPDR  pdr_src 0   pwl(0 {vdd} 101n {vdd} 101.1n 0)
RPDR  pdr_src pdr_a 100
XBPDR pd_req_in pdr_a vdd 0 sg13g2_buf_1

* reset inactive
XBRST rst_n_in vdd vdd 0 sg13g2_buf_1

* sequencer outputs to the macro
* A bridge gives 0 V at the operating point, so the hold pulse keeps pd and fs
* high there and the run starts from the long power-down state. It falls at
* 50 ns, after the sequencer has taken over both lines.
VHOLD hold  0     pwl(0 {vdd} 50n {vdd} 50.1n 0)
XORPD pd    seq_pd hold vdd 0 sg13g2_or2_1
XORFS fs    seq_fs hold vdd 0 sg13g2_or2_1
CRDY  seq_ready 0 10f

* ----------------------------------------------------------------------------
* Enabled reference copy
* ----------------------------------------------------------------------------

* the same macro and board, never powered down, gives the final gain and bias
VDDR  vdd_r 0     {vdd}
XREF  rfin_r rfout_r pd_r fs_r lp vdd_r 0 kerf_lna
RS_R  port_r src_r 50
VINR  port_r 0    sin(0 6.325m 868meg)
CBLKR src_r rfin_r 100p
CPADR rfin_r 0    200f
RLDR  rfout_r 0   2k
CLDR  rfout_r 0   250f
VPDR0 pd_r  0     0
VFSR0 fs_r  0     0

.control
* ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE devices, which
* roughly halves the step over the whole run. The analog benches' 7 is restored
* and the step held to 50 ps instead, because with 100 ps the tone gain read
* up to 0.24 dB low.
set xtrtol=7

* wake-up, stopped 1.2 us after the release
* The record covers the 1 us limit and then the 200 ns from which the final
* values are taken.
tran 50p 1.30105u 0 50p
meas tran idd_pd_a avg i(vdd) from=60n to=100n
let idd_pd_ua = -idd_pd_a*1e6
print idd_pd_ua

* start state and hold
let rfin_start_v = v(rfin)[0]
let pd_start_v = v(pd)[0]
let fs_start_v = v(fs)[0]
print rfin_start_v pd_start_v fs_start_v
meas tran pd_hold_min_v min v(pd) from=0 to=101.05n
meas tran fs_hold_min_v min v(fs) from=0 to=101.05n
meas tran rfin_release_v find v(rfin) at=101.05n

let vin = v(rfin)
let vout = v(rfout)
let ready = v(seq_ready)
let vin_ref = v(rfin_r)
let vout_ref = v(rfout_r)
set wr_singlescale
set wr_vecnames
wrdata wake_tran.dat vin vout ready vin_ref vout_ref

let t_release = 101.05e-9
let vdd_level = v(vdd)[0]
let f_tone = 868e6
echo "t_release vdd f_tone" > wake_ref.dat
echo "$&t_release $&vdd_level $&f_tone" >> wake_ref.dat
.endc
