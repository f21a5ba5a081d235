* mode_ideal  --  mode bench stimulus around an ideal amplifier of known settling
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

.param t_listen=101.05n t_full=1301.05n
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

* ----------------------------------------------------------------------------
* Amplifier that changes mode
* ----------------------------------------------------------------------------

RS    port  src   50
VIN   port  0     sin(0 6.325m 868meg)
CBLK  src   rfin  100p
CPAD  rfin  0     200f
VMID  mid   0     0.53
RIN   rfin  mid   50

* mode select, recorded only
VLP   lp    0     pwl(0 0 101n 0 101.1n 1.2 1301n 1.2 1301.1n 0)

BGAIN gain  0     v = time < t_listen ? gain_full :
+ (time < t_full ?
+   gain_listen + (gain_full - gain_listen)*exp(-(time - t_listen)/tau_gain_listen) :
+   gain_full + (gain_listen - gain_full)*exp(-(time - t_full)/tau_gain_full))
BBIAS bias  0     v = time < t_listen ? bias_full :
+ (time < t_full ?
+   bias_listen + (bias_full - bias_listen)*exp(-(time - t_listen)/tau_bias_listen) :
+   bias_full + (bias_listen - bias_full)*exp(-(time - t_full)/tau_bias_full))
BOUT  rfout 0     v = v(bias) + v(gain)*(v(rfin) - v(mid))
RLOAD rfout 0     2k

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
tran 50p 2.50105u 0 100p
let vin = v(rfin)
let vout = v(rfout)
let vin_full = v(rfin_f)
let vout_full = v(rfout_f)
let vin_listen = v(rfin_l)
let vout_listen = v(rfout_l)
set wr_singlescale
set wr_vecnames
wrdata mode_tran.dat vin vout v(lp) vin_full vout_full vin_listen vout_listen

let t_listen = 101.05e-9
let t_full = 1301.05e-9
let f_tone = 868e6
echo "t_listen t_full f_tone" > mode_ref.dat
echo "$&t_listen $&t_full $&f_tone" >> mode_ref.dat
.endc
.end
