* ------------------------------------------------------------------------------
* tap_dummy.spice   input stage of the next tap
* ------------------------------------------------------------------------------
* The input core of a section with the gates of its three output copies, so
* the node sees the resistance and the capacitance of a real next tap. Only
* the copies' gates matter, so they sit with drain and source at vdd and draw
* no current. Their full channel charge at two thirds of the area matches the
* saturated gate charge of the section's copies.

.subckt tap_dummy vdd vss in v2n vcn

XM1     in   in   vdd  vdd  sg13_hv_pmos w=23.4u l=0.975u  $ the section's core device
XM2     nd   v2n  in   in   sg13_hv_pmos w=23.4u l=0.975u  $ same as XM1
XMCd    nd   vcn  ns   vss  sg13_hv_nmos w=8u  l=0.5u      $ the section's mirror cascode
XMNd    ns   nd   vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ the section's I2 mirror
XMP1    vdd  in   vdd  vdd  sg13_hv_pmos w=15.6u l=0.975u  $ gate charge of a saturated 23.4 um copy
XMP2    vdd  in   vdd  vdd  sg13_hv_pmos w=19.52u l=1.22u  $ gate charge of a saturated 29.3 um copy
XMP3    vdd  in   vdd  vdd  sg13_hv_pmos w=19.52u l=1.22u  $ same as XMP2

.ends tap_dummy
