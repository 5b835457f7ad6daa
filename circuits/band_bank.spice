* ------------------------------------------------------------------------------
* band_bank.spice   switched band capacitor bank
* ------------------------------------------------------------------------------
* The switches decode the binary band code themselves, so each step adds one
* capacitor: Ca below band 3, Cb below band 2, Cc in band 0 only. Every
* capacitor is referred to vdd like the core, and the switches sit on the
* bottom plates, so their junctions load node only through an off capacitor.

.subckt band_bank node vdd band1 band0

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
XCf     node vdd  cap_cmim w=33.7u l=33.7u                 $ 1.71 pF, band 3 at 2.09 pF with the core gates
XCa     node ba   cap_cmim w=36.6u l=36.6u                 $ 2.01 pF, band 2 at 4.1 pF
XCb     node bb   cap_cmim w=42u   l=42u                   $ 2.65 pF, band 1 at 6.8 pF
XCc     node bc   cap_cmim w=60.3u l=60.3u                 $ 5.45 pF, band 0 at 12.2 pF

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
XMSa1   ba   band1 vdd vdd  sg13_hv_pmos w=60u  l=0.45u    $ either low code bit closes Ca
XMSa0   ba   band0 vdd vdd  sg13_hv_pmos w=60u  l=0.45u    $ 110 ohm, 1.5 % of 1/(wC) at 14 MHz
XMSb    bb   band1 vdd vdd  sg13_hv_pmos w=60u  l=0.45u    $ same as XMSa1
XMSc1   bc   band1 sc  vdd  sg13_hv_pmos w=100u l=0.45u    $ both bits low close Cc
XMSc0   sc   band0 vdd vdd  sg13_hv_pmos w=100u l=0.45u    $ 130 ohm in series with XMSc1

.ends band_bank
