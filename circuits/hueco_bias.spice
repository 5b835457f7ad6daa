* ------------------------------------------------------------------------------
* hueco_bias.spice   top level of the tuning bias generator
* ------------------------------------------------------------------------------
* The master section is locked to ref: the detector multiplies the master's
* input mi by its output mo, the integrator drives vctrl until mo lags mi by
* 90 degrees, and the follower hands vctrl to both converters as vtune. The
* follower sits inside the loop, so its offset never reaches the slave.

.include bias.spice
.include ref_input.spice
.include prefilter.spice
.include sig_input.spice
.include section_pair.spice
.include multiplier.spice
.include integrator.spice
.include follower.spice
.include acquisition.spice

.subckt hueco_bias vdd vss ibias ref sig_in sig_out vtune band1 band0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias   vdd vss ibias ib_pmi ib_pmo ib_psi ib_pso ib_mult ib_int ib_fol ib_cm ib_cs bias

* ------------------------------------------------------------------------------
* Input transconductors and sections
* ------------------------------------------------------------------------------
Xrefm   vdd vss ref midm rfo ref_input
Xpre    vdd vss rfo mi v2nm midm band1 band0 prefilter
Xsig    vdd vss sig_in mids si sig_input
Xpair   vdd vss mi mo si so sig_out vtune band1 band0 midm mids ib_cm ib_cs ib_psi ib_pso v2nm section_pair

* ------------------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------------------
Xprem   vdd vss mi xp xn ib_pmi preamp
Xpreo   vdd vss mo yp yn ib_pmo preamp
Xmult   vdd vss xp xn yp yn dp dn ib_mult multiplier

* ------------------------------------------------------------------------------
* Loop filter and follower
* ------------------------------------------------------------------------------
Xint    vdd vss dn dp vctrl ib_int integrator              $ dp above dn means too little lag, so vctrl falls
Xfol    vdd vss vctrl vtune vtune ib_fol follower

* ------------------------------------------------------------------------------
* Acquisition
* ------------------------------------------------------------------------------
* Kept last, because the kit draws mismatch in netlist order.
Xacq    vdd vss vtune v2nm ib_cm acquisition

* wire estimates
Cw_vctrl vctrl vss 20f
Cw_vtune vtune vss 50f

.ends hueco_bias
