* intercept_cubic  --  two tones through a cubic, 5 x - 20 x^3
* ============================================================================
* intercept_cubic.sp  --  known answer: intercept of sqrt(1/3) V
* ============================================================================

* two 5 mV tones, 4 MHz apart
VLOW  mid   0     sin(0 5m 866meg)
VHIGH in    mid   sin(0 5m 870meg)

* memoryless cubic, so each time point is exact whatever the step
* The cube is written as a product because ngspice takes x^3 as |x|^3.
BCUB  out   0     v = 5*v(in) - 20*v(in)*v(in)*v(in)
RLOAD out   0     1k

* Newton stops within reltol of 25 mV at the default tolerances, which is
* as large as the 1.9 uV products, so the tolerances are tightened.
.options reltol=1e-9 vntol=1e-12 abstol=1e-15

.control
tran 20p 400n 0 50p
let vin = v(in)
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata intercept_cubic.dat vin vout
.endc
.end
