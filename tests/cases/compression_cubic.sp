* compression_cubic  --  one tone through 5 x - 100 x^3 at each level of the sweep
* ============================================================================
* compression_cubic.sp  --  known answer: input P1dB of -11.397 dBm
* ============================================================================

* The source's available voltage x drives y = a x - b x^3. With x = A cos wt the
* fundamental of y is a A (1 - 3 b A^2 / 4 a), which falls by 1 dB where
* A^2 = 4 (1 - 10^(-1/20)) a / 3 b = 0.145 a / b, so A = 85.15 mV and the
* available power A^2 / 2 RS is -11.397 dBm.

.subckt cubic_stage port out
RS    port  x     50
RIN   x     0     50
* The cube is written as a product because ngspice takes x^3 as |x|^3.
BCUB  out   0     v = 5*v(x) - 100*v(x)*v(x)*v(x)
RLOAD out   0     2k
.ends cubic_stage

* one stage for each level, -40 to -5 dBm available
VT1   port1   0  dc 0 sin(0 0.00632455532 868meg)
XS1   port1   out1   cubic_stage
VT2   port2   0  dc 0 sin(0 0.02 868meg)
XS2   port2   out2   cubic_stage
VT3   port3   0  dc 0 sin(0 0.0399052463 868meg)
XS3   port3   out3   cubic_stage
VT4   port4   0  dc 0 sin(0 0.0632455532 868meg)
XS4   port4   out4   cubic_stage
VT5   port5   0  dc 0 sin(0 0.0796214341 868meg)
XS5   port5   out5   cubic_stage
VT6   port6   0  dc 0 sin(0 0.0893367184 868meg)
XS6   port6   out6   cubic_stage
VT7   port7   0  dc 0 sin(0 0.100237447 868meg)
XS7   port7   out7   cubic_stage
VT8   port8   0  dc 0 sin(0 0.112468265 868meg)
XS8   port8   out8   cubic_stage
VT9   port9   0  dc 0 sin(0 0.126191469 868meg)
XS9   port9   out9   cubic_stage
VT10  port10  0  dc 0 sin(0 0.141589157 868meg)
XS10  port10  out10  cubic_stage
VT11  port11  0  dc 0 sin(0 0.158865647 868meg)
XS11  port11  out11  cubic_stage
VT12  port12  0  dc 0 sin(0 0.178250188 868meg)
XS12  port12  out12  cubic_stage
VT13  port13  0  dc 0 sin(0 0.2 868meg)
XS13  port13  out13  cubic_stage
VT14  port14  0  dc 0 sin(0 0.224403691 868meg)
XS14  port14  out14  cubic_stage
VT15  port15  0  dc 0 sin(0 0.251785082 868meg)
XS15  port15  out15  cubic_stage
VT16  port16  0  dc 0 sin(0 0.282507509 868meg)
XS16  port16  out16  cubic_stage
VT17  port17  0  dc 0 sin(0 0.316978638 868meg)
XS17  port17  out17  cubic_stage
VT18  port18  0  dc 0 sin(0 0.355655882 868meg)
XS18  port18  out18  cubic_stage

* memoryless, so the step only sets the record's grid
.options reltol=1e-9 vntol=1e-12 abstol=1e-15

.control
tran 10p 401n 0 10p
linearize v(port1) v(out1) v(port2) v(out2) v(port3) v(out3) v(port4) v(out4) v(port5) v(out5) v(port6) v(out6) v(port7) v(out7) v(port8) v(out8) v(port9) v(out9) v(port10) v(out10) v(port11) v(out11) v(port12) v(out12) v(port13) v(out13) v(port14) v(out14) v(port15) v(out15) v(port16) v(out16) v(port17) v(out17) v(port18) v(out18)
set wr_singlescale
set wr_vecnames
wrdata compression_cubic.dat v(port1) v(out1) v(port2) v(out2) v(port3) v(out3) v(port4) v(out4) v(port5) v(out5) v(port6) v(out6) v(port7) v(out7) v(port8) v(out8) v(port9) v(out9) v(port10) v(out10) v(port11) v(out11) v(port12) v(out12) v(port13) v(out13) v(port14) v(out14) v(port15) v(out15) v(port16) v(out16) v(port17) v(out17) v(port18) v(out18)
.endc
.end
