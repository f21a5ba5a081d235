* mode  --  kerf-lna switched between full and listen mode with a tone
* ============================================================================
* mode.sp  --  listen-mode entry and exit, enabled macro
* ============================================================================

* Two macros change mode at the same instant, one into listen mode and one
* back to full mode, so both changes share one transient.

.include benches/board.inc

* -40 dBm available at 868 MHz from 50 ohm
RS    port  src   50
VIN   port  0     sin(0 6.325m 868meg)

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

* mode select, full to listen at 101 ns
VLPS  lp_src 0    pwl(0 0 101n 0 101.1n {vdd})
RLPS  lp_src lp_a 100
XBLPS lp    lp_a  vdd   0     sg13g2_buf_1

* ----------------------------------------------------------------------------
* Macro returning to full mode
* ----------------------------------------------------------------------------

VDDB  vdd_b 0     {vdd}
XBACK rfin_b rfout_b pd_b fs_b lp_b vdd_b 0 kerf_lna
RS_B  port_b src_b 50
VINB  port_b 0    sin(0 6.325m 868meg)
CBLKB src_b rfin_b 100p
CPADB rfin_b 0    200f
RLDB  rfout_b 0   2k
CLDB  rfout_b 0   250f
VPDB  pd_b  0     0
VFSB  fs_b  0     0

* mode select, listen to full at 101 ns
VLPB  lpb_src 0   pwl(0 {vdd} 101n {vdd} 101.1n 0)
RLPB  lpb_src lpb_a 100
XBLPB lp_b  lpb_a vdd_b 0     sg13g2_buf_1

* ----------------------------------------------------------------------------
* Reference copies
* ----------------------------------------------------------------------------

* The same macro and board held in each mode gives that mode's final gain
* and bias from its own operating point.

* full mode
VDDF  vdd_f 0     {vdd}
XFULL rfin_f rfout_f pd_f fs_f lp_f vdd_f 0 kerf_lna
RS_F  port_f src_f 50
VINF  port_f 0    sin(0 6.325m 868meg)
CBLKF src_f rfin_f 100p
CPADF rfin_f 0    200f
RLDF  rfout_f 0   2k
CLDF  rfout_f 0   250f
VPDF  pd_f  0     0
VFSF  fs_f  0     0
VLPF  lp_f  0     0

* listen mode
VDDL  vdd_l 0     {vdd}
XLSN  rfin_l rfout_l pd_l fs_l lp_l vdd_l 0 kerf_lna
RS_L  port_l src_l 50
VINL  port_l 0    sin(0 6.325m 868meg)
CBLKL src_l rfin_l 100p
CPADL rfin_l 0    200f
RLDL  rfout_l 0   2k
CLDL  rfout_l 0   250f
VPDL  pd_l  0     0
VFSL  fs_l  0     0
VLPL  lp_l  0     {vdd}

.control
save rfin rfout lp rfin_b rfout_b lp_b rfin_f rfout_f rfin_l rfout_l

* both changes, stopped 1.2 us after them
* The record covers the 1 us limit and then the 200 ns from which the final
* values are taken.
tran 50p 1.30105u 0 100p

* start state
let lp_start_v = v(lp)[0]
let lp_back_start_v = v(lp_b)[0]
let rfout_start_v = v(rfout)[0]
let rfout_back_start_v = v(rfout_b)[0]
print lp_start_v lp_back_start_v rfout_start_v rfout_back_start_v

let vin = v(rfin)
let vout = v(rfout)
let vin_back = v(rfin_b)
let vout_back = v(rfout_b)
let lp_back = v(lp_b)
let vin_full = v(rfin_f)
let vout_full = v(rfout_f)
let vin_listen = v(rfin_l)
let vout_listen = v(rfout_l)
set wr_singlescale
set wr_vecnames
wrdata mode_tran.dat vin vout lp vin_back vout_back lp_back vin_full vout_full vin_listen vout_listen

let t_change = 101.05e-9
let f_tone = 868e6
echo "t_change f_tone" > mode_ref.dat
echo "$&t_change $&f_tone" >> mode_ref.dat
.endc
