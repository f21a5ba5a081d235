* ============================================================================
* lna_bias.spice  --  beta-multiplier bias, mirrors and filters
* ============================================================================

.subckt lna_bias vbp vb2 vcas vb3 vbp2 vbp2r pd pd_b vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier, 42 uA
* ----------------------------------------------------------------------------

* K = 4, so gm of MN1 is held near 1/R_B
* R_B near 3 kohm sets 42 uA; 1 um channels for matching and output resistance
XMN1  nb   nb   vss  vss  sg13_lv_nmos w=4u  l=1u ng=2
XMN2  pb   nb   sb   vss  sg13_lv_nmos w=16u l=1u ng=8
XRB   sb   vss  vss  rsil w=0.5u l=212u
XMP1  pb   pb   vdd  vdd  sg13_lv_pmos w=8u  l=1u ng=4
XMP2  nb   pb   vdd  vdd  sg13_lv_pmos w=8u  l=1u ng=4

* start-up
* MS1 is weak, so st falls as soon as MN1 conducts and MS3 lets go of pb
XMS1  st   pd   vdd  vdd  sg13_lv_pmos w=0.5u l=8u ng=1
XMS2  st   nb   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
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
XMO2  vb2  pb   vdd  vdd  sg13_lv_pmos w=48u l=1u ng=24
* vbp2r feed, I3/40 into the output-branch replica
XMO3  vbp2r pb  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=5

* vcas
* a long diode sits 0.3 V above M2b's Vgs, which leaves M2a 0.3 V at tt and 0.15 V at ss_cold
* 40 uA slews the 3 pF decoupling in about 60 ns on wake-up
XMOC  vcas pb   vdd  vdd  sg13_lv_pmos w=8u  l=1u ng=4
XMNC  vcas vcas vss  vss  sg13_lv_nmos w=4u  l=8u ng=4
* the diode is about 9 kohm, so M2b's gate needs its own AC ground
XCCS  vcas vss  cap_cmim w=45u l=45u

* vbp, M4 replica at 1/20
XMON  vbpr nb   vss  vss  sg13_lv_nmos w=8u  l=1u ng=4
XM4R  vbpr vbpr s4r  vdd  sg13_lv_pmos w=6u  l=0.13u ng=2
XR4R  vdd  s4r  vss  rsil w=0.5u l=140u

* vb3 near vdd in operation, at vss in power-down
* vb3 carries no DC current, so small switches serve
XMB3P vb3  pd   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XMB3N vb3  pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Filters
* ----------------------------------------------------------------------------

* vbp filter
* the replica noise is mirrored 20 times into Y, where cancellation is incomplete at 960 MHz
XRF4  vbpr vbp  vss  rsil w=0.5u l=140u
XCF4  vdd  vbp  cap_cmim w=58u l=58u

* vbp2 filter

* 1 kohm into 10 pF, 16 MHz corner, so the replica noise is 25 dB down at 300 MHz
XRF2  vbp2r vbp2 vss rsil w=0.5u l=70u
XCF2A vdd  vbp2 cap_cmim w=58u l=58u
XCF2B vdd  vbp2 cap_cmim w=58u l=58u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CWNB  nb   vss  10f
CWPB  pb   vss  20f
CWB2  vb2  vss  30f
CWCS  vcas vss  30f

.ends lna_bias
