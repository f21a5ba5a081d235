* gate_stand_in  --  known answer of the gate-resistance patch
* ============================================================================
* gate_stand_in.sp  --  output noise of gate resistors on two fingers
* ============================================================================

* Each finger stands in for a MOS as 10 mS from gate to drain with 1 fF of
* gate capacitance, into a silent 1 kohm load. A resistor Rg in series with
* each gate reaches out at a gain of 10, so the output noise power is
* 2 x 4 k T Rg x 100. The gate pole lies near 1.5 THz for Rg of 100 ohm.

.subckt sg13_lv_nmos d g s b w=1u l=1u
G1    d     s     g     s     10m
C1    g     s     1f
.ends sg13_lv_nmos

.include stage_patched.spice

VIN   in    0     dc 0 ac 1
XDUT  in    out   0     stage
RL    out   0     1k noisy=0

.control
noise v(out) vin lin 2 300meg 960meg 1
setplot noise1
let out_noise = onoise_spectrum[0]
print out_noise
.endc
.end
