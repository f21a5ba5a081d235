* twoport_amp_swapped  --  S-parameters of a feedback amplifier, input on port 2
* ============================================================================
* twoport_amp_swapped.sp  --  known answer: S from the nodal admittances
* ============================================================================

* input shunt, shunt feedback and a loaded transconductor
VP1   in    0     dc 0 ac 1 portnum=2 z0=50
VP2   out   0     dc 0 ac 1 portnum=1 z0=50
RIN   in    0     60
RFB   in    out   1k
GM    out   0     in    0     50m
ROUT  out   0     300
COUT  out   0     1p

.control
sp lin 10 100meg 1g
set wr_singlescale
set wr_vecnames
wrdata twoport_amp_swapped.dat s_1_1 s_1_2 s_2_1 s_2_2
let Rbase = 50
wrs2p twoport_amp_swapped.s2p
.endc
.end
