* sp_series_shunt  --  isolation and output-match lines on a resistive two-port
* ============================================================================
* sp_series_shunt.sp  --  known answer: S12 -4.86 dB, S22 -16.90 dB
* ============================================================================

* 50 ohm in series from port 1, 200 ohm shunt at port 2
* Port 1 sees 90 ohm and port 2 sees 66.7 ohm, so S11 and S22 differ and a
* swap of the ports shows.
VP1   p1    0     dc 0 ac 1 portnum=1 z0=50
RSER  p1    n2    50
RSH   n2    0     200
VP2   n2    0     dc 0 ac 1 portnum=2 z0=50

.control
sp lin 21 300meg 960meg

* isolation and output match in the band, worst of each
let s12 = db(s_1_2)
let s22 = db(s_2_2)
meas sp s12_db max s12 from=300meg to=960meg
meas sp s22_db max s22 from=300meg to=960meg
let s11_db = vecmax(db(s_1_1))
print s11_db s12_db s22_db
.endc
.end
