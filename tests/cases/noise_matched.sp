* noise_matched  --  noise-bench formula on a silent matched load
* ============================================================================
* noise_matched.sp  --  known answer: NF of 0 dB
* ============================================================================

RS    port  out   50 noisy=0
VIN   port  0     dc 0 ac 1
RLOAD out   0     50 noisy=0

.control
noise v(out) vin lin 45 300meg 960meg 1
setplot noise1
let source_noise = 4*1.380649e-23*290*50
let excess = inoise_spectrum^2/source_noise
let nf = 10*log10(1 + excess)
let nf_db = vecmax(nf)
print nf_db
.endc
.end
