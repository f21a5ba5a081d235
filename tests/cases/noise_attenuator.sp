* noise_attenuator  --  noise-bench formula on a 6 dB pad at 290 K
* ============================================================================
* noise_attenuator.sp  --  known answer: NF equal to the 6.021 dB loss
* ============================================================================

* matched pi pad for a voltage ratio of 1/2 between 50 ohm ends
.temp 16.85
RS    port  in    50 noisy=0
VIN   port  0     dc 0 ac 1
RSH1  in    0     150
RSER  in    out   37.5
RSH2  out   0     150
RLOAD out   0     50 noisy=0

.control
noise v(out) vin lin 45 300meg 960meg 1
setplot noise1
let source_noise = 4*1.380649e-23*290*50
let excess = inoise_spectrum^2/source_noise
let nf = 10*log10(1 + excess)
let nf_db = vecmax(nf)
let nf_min_db = vecmin(nf)
print nf_db nf_min_db
.endc
.end
