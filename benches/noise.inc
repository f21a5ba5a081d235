* ============================================================================
* noise.inc  --  noise figure from .noise, referred to 290 K, either mode
* ============================================================================

* 50 ohm source, kept silent
* ngspice makes an instance's noise at temp + 300.15 K, so the source's own
* 290 K noise is added in the noise factor below instead
RS    port  src   50 noisy=0
VIN   port  0     dc 0 ac 1

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

.control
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

* curve for the datasheet plots, read by meas/noise_figure.py
set wr_singlescale
set wr_vecnames
wrdata noise_curves.dat inoise_spectrum
.endc
