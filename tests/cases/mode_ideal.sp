* mode_ideal  --  mode bench stimulus around ideal amplifiers of known settling
* ============================================================================
* mode_ideal.sp  --  known answer: exponential gain and bias after each change
* ============================================================================

* Gain and bias relax exponentially from one mode's value to the other's.
* The gain (15 and 12 dB) is within 1 dB after 1.218 tau towards listen mode
* and 0.988 tau towards full mode. The 30 mV bias step is within 2% after
* 1.059 tau towards listen mode (0.52 V) and 1.119 tau towards full (0.49 V).
*           listen tau   listen settle   full tau   full settle
* gain      300 ns       0.3654 us       100 ns     0.0988 us
* bias      150 ns       0.1589 us       500 ns     0.5594 us

.param t_change=101.05n
.param gain_full=5.62341 gain_listen=3.98107
.param bias_full=0.49 bias_listen=0.52
.param tau_gain_listen=300n tau_gain_full=100n
.param tau_bias_listen=150n tau_bias_full=500n

* input 50 ohm to a 0.53 V level, output an ideal source
.subckt ideal_amp rfin rfout gain=1 bias=0.5
VMID  mid   0     0.53
RIN   rfin  mid   50
BOUT  rfout 0     v = {bias} + {gain}*(v(rfin) - v(mid))
.ends ideal_amp

* changing amplifier, gain and bias set by the nodes of its mode
.subckt changing_amp rfin rfout gain bias
VMID  mid   0     0.53
RIN   rfin  mid   50
BOUT  rfout 0     v = v(bias) + v(gain)*(v(rfin) - v(mid))
RLOAD rfout 0     2k
.ends changing_amp

* ----------------------------------------------------------------------------
* Amplifier changing from full to listen mode
* ----------------------------------------------------------------------------

RS    port  src   50
VIN   port  0     sin(0 6.325m 868meg)
CBLK  src   rfin  100p
CPAD  rfin  0     200f
XDUT  rfin  rfout gain bias changing_amp

* mode select, recorded only
VLP   lp    0     pwl(0 0 101n 0 101.1n 1.2)

BGAIN gain  0     v = time < t_change ? gain_full :
+ gain_listen + (gain_full - gain_listen)*exp(-(time - t_change)/tau_gain_listen)
BBIAS bias  0     v = time < t_change ? bias_full :
+ bias_listen + (bias_full - bias_listen)*exp(-(time - t_change)/tau_bias_listen)

* ----------------------------------------------------------------------------
* Amplifier changing from listen to full mode
* ----------------------------------------------------------------------------

RS_B  port_b src_b 50
VINB  port_b 0    sin(0 6.325m 868meg)
CBLKB src_b rfin_b 100p
CPADB rfin_b 0    200f
XBACK rfin_b rfout_b gain_b bias_b changing_amp

* mode select, recorded only
VLPB  lp_b  0     pwl(0 1.2 101n 1.2 101.1n 0)

BGAINB gain_b 0   v = time < t_change ? gain_listen :
+ gain_full + (gain_listen - gain_full)*exp(-(time - t_change)/tau_gain_full)
BBIASB bias_b 0   v = time < t_change ? bias_listen :
+ bias_full + (bias_listen - bias_full)*exp(-(time - t_change)/tau_bias_full)

* ----------------------------------------------------------------------------
* Copies held in each mode
* ----------------------------------------------------------------------------

RS_F  port_f src_f 50
VINF  port_f 0    sin(0 6.325m 868meg)
CBLKF src_f rfin_f 100p
CPADF rfin_f 0    200f
XFULL rfin_f rfout_f ideal_amp gain={gain_full} bias={bias_full}

RS_L  port_l src_l 50
VINL  port_l 0    sin(0 6.325m 868meg)
CBLKL src_l rfin_l 100p
CPADL rfin_l 0    200f
XLSN  rfin_l rfout_l ideal_amp gain={gain_listen} bias={bias_listen}

.control
tran 50p 1.30105u 0 100p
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
wrdata mode_tran.dat vin vout v(lp) vin_back vout_back lp_back vin_full vout_full vin_listen vout_listen

let t_change = 101.05e-9
let f_tone = 868e6
echo "t_change f_tone" > mode_ref.dat
echo "$&t_change $&f_tone" >> mode_ref.dat
.endc
.end
