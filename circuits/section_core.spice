* ------------------------------------------------------------------------------
* section_core.spice   drawn master and slave sections
* ------------------------------------------------------------------------------
* The common-centroid pair of the layout: both all-pass sections with their
* band banks and switches, and the tap dummy on each output. Everything that
* biases them stays in section_pair. There are no wire estimates here, because
* the extracted netlist takes the place of this one in every bench.

.include band_bank.spice
.include allpass.spice
.include tap_dummy.spice

.subckt section_core vdd vss mi mo tapm si so sig_out v2m vcnm vcpm vctm v2ns vcns vcps vcts band1 band0

* master
Xapm    vdd vss mi mo tapm v2m vcnm vcpm vctm band1 band0 allpass
Xdumm   vdd vss mo v2m vcnm tap_dummy

* slave
Xaps    vdd vss si so sig_out v2ns vcns vcps vcts band1 band0 allpass
Xdums   vdd vss so v2ns vcns tap_dummy

.ends section_core
