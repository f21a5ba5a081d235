* coupling_highpass  --  ac bench body on a single-pole high-pass
* ============================================================================
* coupling_highpass.sp  --  known answer: 20 dB, corner at 10 MHz
* ============================================================================

* 100 pF and 159.15 ohm put the corner at 10.000 MHz
.subckt kerf_lna rfin rfout pd fs lp vdd vss
RIN   rfin  0     50
EAMP  a     0     rfin  0     10
CHP   a     b     100p
RHP   b     0     159.15
EBUF  rfout 0     b     0     1
.ends kerf_lna

* board, as in benches/board.inc
XDUT  rfin  rfout pd  fs  lp  vdd  0  kerf_lna
CBLK  src   rfin  100p
CPAD  rfin  0     200f
RLOAD rfout 0     2k
CLOAD rfout 0     250f
VLP   lp    0     0

.include benches/ac.inc
.end
