* ------------------------------------------------------------------------------
* band_bank.spice   switched band capacitor bank
* ------------------------------------------------------------------------------
* The switches decode the binary band code themselves, so each step adds one
* capacitor: Ca below band 3, Cb below band 2, Cc in band 0 only. Every
* capacitor is referred to vdd like the core, and the switches sit on the
* bottom plates, so their junctions load node only through an off capacitor.
* Each capacitor is a number of 15 um units, as drawn in the common-centroid
* array, so that the merged sizes agree with the layout's. The drawn wiring
* adds about 0.35 pF to node and, in band 3, about as much again through the
* open plates' own capacitance, so XCf is two units below the 1.71 pF of the
* schematic design.

.subckt band_bank node vdd band1 band0

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
XCf     node vdd  cap_cmim w=15u l=15u m=3                 $ 1.02 pF, band 3 at 2.09 pF with gates and drawn wiring
XCa     node ba   cap_cmim w=15u l=15u m=6                 $ 2.04 pF, band 2 at 4.1 pF
XCb     node bb   cap_cmim w=15u l=15u m=8                 $ 2.72 pF, band 1 at 6.8 pF
XCc     node bc   cap_cmim w=15u l=15u m=16                $ 5.44 pF, band 0 at 12.2 pF

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
XMSa1   ba   band1 vdd vdd  sg13_hv_pmos w=60u  l=0.45u    $ either low code bit closes Ca
XMSa0   ba   band0 vdd vdd  sg13_hv_pmos w=60u  l=0.45u    $ 110 ohm, 1.5 % of 1/(wC) at 14 MHz
XMSb    bb   band1 vdd vdd  sg13_hv_pmos w=60u  l=0.45u    $ same as XMSa1
XMSc1   bc   band1 sc  vdd  sg13_hv_pmos w=100u l=0.45u    $ both bits low close Cc
XMSc0   sc   band0 vdd vdd  sg13_hv_pmos w=100u l=0.45u    $ 130 ohm in series with XMSc1

.ends band_bank
