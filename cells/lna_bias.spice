* ============================================================================
* lna_bias.spice  --  beta-multiplier bias, mirrors and filters
* ============================================================================

.subckt lna_bias vbpr vb2 vcas vb3 vbp2 vbp2r pd pd_b lp lp_b vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* K = 4, so gm of MN1 is held near 1/R_B
* 1 um channels for matching and output resistance; widths keep MN2 and the
* mirrors out of triode at 1.08 V and 85 C, where the loop current is highest
XMN1  nb   nb   vss  vss  sg13_lv_nmos w=8u  l=1u ng=4
XMN2  pb   nb   sb   vss  sg13_lv_nmos w=32u l=1u ng=16

* R_B, about 2.4 kohm in two kinds of poly
* With rsil alone every gm fell with its +3100 ppm/K, and with rppd alone
* (+170 ppm/K) gm1 rose with temperature. The rsil share of about a third
* holds gm1 within a few percent from -40 to 85 C.
XRBS  sb   sb2  vss  rsil w=0.5u l=61.9u
* shortened by a little more than the full-mode switch's few ohms below, so
* the full-mode bias does not fall with the listen mode built
XRBP  sb2  sl   vss  rppd w=2u   l=11.34u

* listen-mode segment of R_B, the same third of rsil, so the PTAT share holds
* The loop runs in moderate inversion, where its current falls more slowly
* than 1/R_B^2, so the segment length comes from the loop's simulated current.
XRLS  sl   sl2  vss  rsil w=0.5u l=55.7u
XRLP  sl2  vss  vss  rppd w=2u   l=10.26u
* shorts the segment in full mode; at the foot of R_B its gate sees the whole
* supply, so its on-resistance stays a few ohms against R_B at every corner
XMLS  sl   lp_b vss  vss  sg13_lv_nmos w=160u l=0.13u ng=32

* PMOS half of the loop, wide for a small overdrive, so pb sits high and
* leaves MN2 and the PMOS mirrors their drain room at 1.08 V
XMP1  pb   pb   vdd  vdd  sg13_lv_pmos w=16u  l=1u ng=8
XMP2  nb   pb   vdd  vdd  sg13_lv_pmos w=16u  l=1u ng=8

* start-up
* MS1 is weak and MS2 wide, so st falls as soon as MN1 conducts and MS3 lets
* go of pb. MS2 is sized for the listen mode at ss_cold, where nb sits lowest
* and a narrower MS2 left MS3 adding to the loop current.
XMS1  st   pd   vdd  vdd  sg13_lv_pmos w=0.5u l=16u ng=1
XMS2  st   nb   vss  vss  sg13_lv_nmos w=24u  l=0.13u ng=3
XMS3  pb   st   vss  vss  sg13_lv_nmos w=1u   l=0.5u ng=1

* power-down switches
* minimum width is enough, because none carries current once the bias is off
XMQ1  pb   pd_b vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XMQ2  nb   pd   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1
XMQ3  st   pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------------

* vb2 feed, I2/40 into the wide-swing replica
XMO2  vb2  pb   vdd  vdd  sg13_lv_pmos w=96u l=1u ng=48
* vbp2r feed, I3/40 into the output-branch replica
XMO3  vbp2r pb  vdd  vdd  sg13_lv_pmos w=20u l=1u ng=10

* vcas
* A minimum-length diode run about six times as dense as M2b tracks M2b's Vgs
* over temperature, so M2a keeps about its saturation voltage at every corner.
* At 1.08 V and 85 C rfout leaves the pair only the sum of both saturation
* voltages, and M2b sits at the edge of triode there.
XMOC  vcas pb   vdd  vdd  sg13_lv_pmos w=32u l=1u    ng=16
XMNC  vcas vcas sc   vss  sg13_lv_nmos w=1u  l=0.13u ng=1
* listen-mode step of vcas
* At half the current the diode's Vgs falls faster than M2b's and leaves M2a
* at the edge of triode. About 50 mV across RCS restores its margin, while
* rfout rises and M2b has room to spare. MCS shorts RCS in full mode and is
* wide, because its drop there lifts vcas and takes M2b's margin at ss_hot.
XRCS  sc   vss  vss  rsil w=0.5u l=80u
XMCS  sc   lp_b vss  vss  sg13_lv_nmos w=96u l=0.13u ng=16

* feed of M4's replica, which stands beside M4 in the core
* it sets M1 near 1.8 mA; the stage's drops then leave this feed and M4 in
* saturation at 1.08 V and 85 C
XMON  vbpr nb   vss  vss  sg13_lv_nmos w=18u l=1u ng=8
* listen-mode share of the feed
* M1 keeps about 0.7 of its current in listen mode while the rest halves,
* because gm1 sets the input match at ss_hot. A longer R_B segment takes the
* extra current back from the other branches. XMONL is half of XMON at the
* same length so that the two match; its switch drops a few mV at most.
XMONL vbpr nb   sml  vss  sg13_lv_nmos w=9u  l=1u ng=4
XMML  sml  lp   vss  vss  sg13_lv_nmos w=4u  l=0.13u ng=1

* vb3 near vdd in operation, at vss in power-down
* vb3 carries no DC current, so small switches serve
XMB3P vb3  pd   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XMB3N vb3  pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Filter resistors
* ----------------------------------------------------------------------------

* The filter capacitors stand in the core beside the devices that each line
* drives, so the line's wire lies inside the filter's series resistance.

* vbp2 filter, into CF2A and CF2B
* 1 kohm into 10 pF, 16 MHz corner, so the replica noise is 25 dB down at 300 MHz
XRF2  vbp2r vbp2 vss rsil w=0.5u l=70u

.ends lna_bias
