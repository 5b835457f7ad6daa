* ------------------------------------------------------------------------------
* bias.spice   reference mirrors for every block
* ------------------------------------------------------------------------------
* The 10 uA bench current sets one NMOS diode. Each output sinks 10 uA out of
* a block's ib pin, where the block mirrors it in its own devices.

.subckt bias vdd vss ibias ib_pmi ib_pmo ib_psi ib_pso ib_mult ib_int ib_fol ib_cm ib_cs

XMd     ibias ibias vss vss sg13_hv_nmos w=4u l=4u         $ 16 um2 per device, 2 % copy error sigma
XM1     ib_pmi  ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM2     ib_pmo  ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM3     ib_psi  ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM4     ib_pso  ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM5     ib_mult ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM6     ib_int  ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM7     ib_fol  ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM8     ib_cm   ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd
XM9     ib_cs   ibias vss vss sg13_hv_nmos w=4u l=4u       $ same as XMd

Cw_ib   ibias vss 50f                                      $ wire estimate, gate bus

.ends bias
