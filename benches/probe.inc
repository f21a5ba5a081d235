* ============================================================================
* probe.inc  --  device figures by schematic name, run with --schematic, either mode
* ============================================================================

.include benches/board.inc

* 50 ohm source, kept silent
* ngspice makes an instance's noise at temp + 300.15 K, so the source's own
* 290 K noise is added in the noise factor below instead
RS    port  src   50 noisy=0
VIN   port  0     dc 0 ac 1

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

.control

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op

* levels
let vcas_dc  = v(xdut.vcas)
let rfout_dc = v(rfout)
let x_dc     = v(rfin)
let y_dc     = v(xdut.xcore.y)
print vcas_dc rfout_dc x_dc y_dc

* input device and follower
let gm1_ms = @n.xdut.xcore.xmatch.xm1.nsg13_lv_nmos[gm]*1e3
let i3_ma  = @n.xdut.xcore.xcancel.xm3.nsg13_lv_nmos[ids]*1e3
print gm1_ms i3_ma

* saturation margins of the core, vds less vdss
* The kit gives both as magnitudes for a PMOS too, so one difference serves
* every device.
let margin_m1  = @n.xdut.xcore.xmatch.xm1.nsg13_lv_nmos[vds]   - @n.xdut.xcore.xmatch.xm1.nsg13_lv_nmos[vdss]
let margin_m4  = @n.xdut.xcore.xmatch.xm4.nsg13_lv_pmos[vds]   - @n.xdut.xcore.xmatch.xm4.nsg13_lv_pmos[vdss]
let margin_m2a = @n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[vdss]
let margin_m2b = @n.xdut.xcore.xcancel.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcancel.xm2b.nsg13_lv_nmos[vdss]
let margin_m3  = @n.xdut.xcore.xcancel.xm3.nsg13_lv_nmos[vds]  - @n.xdut.xcore.xcancel.xm3.nsg13_lv_nmos[vdss]
let margin_m5  = @n.xdut.xcore.xcancel.xm5.nsg13_lv_pmos[vds]  - @n.xdut.xcore.xcancel.xm5.nsg13_lv_pmos[vdss]
print margin_m1 margin_m4 margin_m2a margin_m2b margin_m3 margin_m5

* saturation margins of the bias
let margin_mon = @n.xdut.xbias.xmon.nsg13_lv_nmos[vds]         - @n.xdut.xbias.xmon.nsg13_lv_nmos[vdss]
let margin_mn2 = @n.xdut.xbias.xmn2.nsg13_lv_nmos[vds]         - @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss]
let margin_moc = @n.xdut.xbias.xmoc.nsg13_lv_pmos[vds]         - @n.xdut.xbias.xmoc.nsg13_lv_pmos[vdss]
let margin_mo2 = @n.xdut.xbias.xmo2.nsg13_lv_pmos[vds]         - @n.xdut.xbias.xmo2.nsg13_lv_pmos[vdss]
let margin_mo3 = @n.xdut.xbias.xmo3.nsg13_lv_pmos[vds]         - @n.xdut.xbias.xmo3.nsg13_lv_pmos[vdss]
print margin_mon margin_mn2 margin_moc margin_mo2 margin_mo3

* start-up sense and the current its device adds to the loop
let st_v      = v(xdut.xbias.st)
let i_ms3_ua  = @n.xdut.xbias.xms3.nsg13_lv_nmos[ids]*1e6
let i_loop_ua = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]*1e6
print st_v i_ms3_ua i_loop_ua

* full-mode switch of the R_B segment, as a resistance
let r_mls_ohm = @n.xdut.xbias.xmls.nsg13_lv_nmos[vds]/@n.xdut.xbias.xmls.nsg13_lv_nmos[ids]
print r_mls_ohm

* ----------------------------------------------------------------------------
* Noise shares
* ----------------------------------------------------------------------------

noise v(rfout) vin lin 45 300meg 960meg 1
setplot noise1

* noise factor against a 50 ohm source at 290 K, as in the noise bench
let source_noise = 4*1.380649e-23*290*50
let excess = inoise_spectrum^2/source_noise

* shares of F - 1 at 960 MHz
* total is the output noise of a 290 K source, so each share is a device's
* output noise over it
let last  = length(onoise_spectrum)-1
let total = onoise_spectrum[last]^2/excess[last]
let m1    = onoise_n.xdut.xcore.xmatch.xm1.nsg13_lv_nmos[last]^2
let m4    = onoise_n.xdut.xcore.xmatch.xm4.nsg13_lv_pmos[last]^2 + onoise_n.xdut.xcore.xmatch.xr4.nr1[last]^2
let m5    = onoise_n.xdut.xcore.xcancel.xm5.nsg13_lv_pmos[last]^2 + onoise_n.xdut.xcore.xcancel.xr5.nr1[last]^2
let share_m1_m4 = (m1 + m4)/total
let share_m2a   = onoise_n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[last]^2/total
let share_m3    = onoise_n.xdut.xcore.xcancel.xm3.nsg13_lv_nmos[last]^2/total
let share_m5    = m5/total
let share_rf    = onoise_n.xdut.xcore.xmatch.xrf.nr1[last]^2/total
print share_m1_m4 share_m2a share_m3 share_m5 share_rf
.endc
