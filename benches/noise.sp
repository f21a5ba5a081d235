* noise  --  noise figure and noise shares of kerf_lna
* ============================================================================
* noise.sp  --  noise figure from .noise, referred to 290 K
* ============================================================================

.include benches/board.inc

* 50 ohm source, kept silent
* ngspice makes an instance's noise at temp + 300.15 K, so the source's own
* 290 K noise is added in the noise factor below instead
RS    port  src   50 noisy=0
VIN   port  0     dc 0 ac 1

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

.control
* follower current, which the replica ratios set
op
let i3_ma = @n.xdut.xcore.xcancel.xm3.nsg13_lv_nmos[ids]*1e3
print i3_ma

noise v(rfout) vin lin 45 300meg 960meg 1
setplot noise1

* noise figure against a 50 ohm source at 290 K
let source_noise = 4*1.380649e-23*290*50
let excess = inoise_spectrum^2/source_noise
let nf = 10*log10(1 + excess)
let nf_db = vecmax(nf)
let nf_300_db = nf[0]
let nf_960_db = nf[length(nf)-1]
print nf_db nf_300_db nf_960_db

* shares of F - 1 at 960 MHz
let last = length(onoise_spectrum)-1
let total = onoise_spectrum[last]^2/excess[last]
let m1 = onoise_n.xdut.xcore.xmatch.xm1.nsg13_lv_nmos[last]^2
let m4 = onoise_n.xdut.xcore.xmatch.xm4.nsg13_lv_pmos[last]^2 + onoise_n.xdut.xcore.xmatch.xr4.nr1[last]^2
let share_m1_m4 = (m1 + m4)/total
let share_m2a = onoise_n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[last]^2/total
let share_m3 = onoise_n.xdut.xcore.xcancel.xm3.nsg13_lv_nmos[last]^2/total
let share_m5 = (onoise_n.xdut.xcore.xcancel.xm5.nsg13_lv_pmos[last]^2 + onoise_n.xdut.xcore.xcancel.xr5.nr1[last]^2)/total
let share_rf = onoise_n.xdut.xcore.xmatch.xrf.nr1[last]^2/total
print share_m1_m4 share_m2a share_m3 share_m5 share_rf
.endc
