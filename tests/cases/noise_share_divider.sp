* noise_share_divider  --  known answer of the noise shares
* ============================================================================
* noise_share_divider.sp  --  output noise of a divider, shares known
* ============================================================================

* The 50 ohm source is silent and the output open, so the series arm (source,
* Rw0, Rw1, XR1) and the shunt arm (XR2, Rw3) are 250 ohm each and every
* source but Rw2 reaches out at half its voltage. Each power goes as R g^2:
* XR2 60, XR1 42.5, Rw2 (out) 30, Rw0 and Rw1 (in) 7.5, Rw3 (vss) 2.5, of
* 142.5 in all.

.include tests/cases/noise_share_divider.spice

RS    port  in    50 noisy=0
VIN   port  0     dc 0 ac 1
XDUT  in    out   0  divider

.control
noise v(out) vin lin 45 300meg 960meg 1
setplot noise1
let out_noise = onoise_spectrum[0]
print out_noise
.endc
