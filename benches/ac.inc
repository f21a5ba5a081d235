* ============================================================================
* ac.inc  --  small-signal gain, S11 and input capacitance, either mode
* ============================================================================

* 50 ohm source
RS    port  src   50
VIN   port  0     dc 0 ac 1

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

.control
ac dec 50 100meg 2g

* gain, input pin to loaded output
let av = db(v(rfout)/v(rfin))
meas ac gain_db min av from=300meg to=960meg
meas ac gain_high max av from=300meg to=960meg
let gain_db = gain_high
print gain_db

* S11 at the source side of the DC block
let s11 = db(2*v(src)-1)
meas ac s11_db max s11 from=300meg to=960meg

* Cx from the admittance at the pin, pad included
let yin = (v(src)-v(rfin))*(2*pi*frequency*100p*j(1))/v(rfin)
let cx = imag(yin)/(2*pi*frequency)
meas ac cx_960 find cx at=960meg
let cx_pf = cx_960*1e12
print cx_pf

* curves for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata ac_curves.dat av s11

* coupling corners
* a sweep of its own, so the datasheet curves above keep their range
set band = $curplot
ac dec 50 1meg 300meg
let av = db(v(rfout)/v(rfin))
* drop from the band's greatest gain to 30 MHz
meas ac gain_30_db find av at=30meg
let lf_drop_db = {$band}.gain_high - gain_30_db
print lf_drop_db

* composite low -3 dB corner
* no line uses it, so a corner below the sweep can't void the rows above
let corner_gain = {$band}.gain_high - 3
meas ac lf_corner_hz when av=$&corner_gain rise=1
.endc
