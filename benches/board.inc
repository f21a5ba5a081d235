* ============================================================================
* board.inc  --  supply, pad and mixer load around kerf_lna
* ============================================================================

.include cells/kerf_lna.spice

* supply
VDD   vdd   0     {vdd}

* macro
XDUT  rfin  rfout pd  fs  lp  vdd  0  kerf_lna

* off-chip DC block and bond pad
* cpad is the pad and ESD capacitance at the pin; 200 fF unless a run sets it
.param cpad=200f
CBLK  src   rfin  100p
CPAD  rfin  0     {cpad}

* mixer input
* its noise belongs to the mixer, so the load resistor is kept silent
RLOAD rfout 0     2k noisy=0
CLOAD rfout 0     250f
