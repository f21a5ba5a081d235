* ============================================================================
* sp.inc  --  Rollett K from S-parameters, 10 MHz to 10 GHz, either mode
* ============================================================================

.include cells/kerf_lna.spice

* supply and macro
VDD   vdd   0     {vdd}
XDUT  rfin  rfout pd  fs  lp  vdd  0  kerf_lna
CPAD  rfin  0     200f

* mixer input stays on for the operating point
RLOAD rfout 0     2k
CLOAD rfout 0     250f

* ports
* each port is AC-coupled, because a port's 50 ohm would otherwise pull the DC-coupled rfout
VP1   p1    0     dc 0 ac 1 portnum=1 z0=50
CP1   p1    rfin  10n
VP2   p2    0     dc 0 ac 1 portnum=2 z0=50
CP2   p2    rfout 10n

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

.control
op
let rfout_dc = v(rfout)
let idd_ma = -i(vdd)*1e3
print rfout_dc idd_ma

sp dec 40 10meg 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
print k_min

* isolation and output match in the band, worst of each
let s12 = db(s_1_2)
let s22 = db(s_2_2)
meas sp s12_db max s12 from=300meg to=960meg
meas sp s22_db max s22 from=300meg to=960meg

* S-parameters for the datasheet plots, read by meas/twoport.py
set wr_singlescale
set wr_vecnames
wrdata sp_curves.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
