* ------------------------------------------------------------------------------
* acquisition.spice   prefilter lift below the converter threshold
* ------------------------------------------------------------------------------
* Below Vtc the prefilter's poles follow the master down to its floor. At
* slow_hot and 20 MHz mi would then fall so far that the quads stop switching
* and the loop climbs slowly. XMlx pulls on the master converter's V2 copy,
* which feeds the prefilter alone, while Mc is off. XMlc takes the reference
* over once Mc carries about 3 uA. At 5 and 20 MHz Mc carries at least 11.8 uA
* (fast_cold, where Itune is lowest), and XMlx is off. Near the band bottoms at
* fast_cold Mc carries 1.9 to 2.6 uA at lock and XMlx still pulls up to 1.7 uA,
* which moves only the prefilter's poles.

.subckt acquisition vdd vss vtune v2c ib

XMlr    lift ib    vdd  vdd  sg13_hv_pmos w=1u   l=16u     $ about 0.35 uA from the converter's reference
XMlc    lift vtune vss  vss  sg13_hv_nmos w=1.56u l=17u    $ Mc's L and an eighth of its W, so it turns on with Mc
XMld    lift lift  vss  vss  sg13_hv_nmos w=1u   l=4u      $ takes what XMlc leaves
XMlx    v2c  lift  vss  vss  sg13_hv_nmos w=10u  l=4u      $ ten times XMld, 3.8 uA below Vtc

.ends acquisition
