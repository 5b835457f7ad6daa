* ------------------------------------------------------------------------------
* bias.spice   bench-current mirrors and constant-gm core
* ------------------------------------------------------------------------------
* The integrator takes 10 uA, the converters, the follower and the multiplier
* 5 uA and each preamp about 5.5 uA. The sections, the follower and the
* multiplier take copies of the bench current, so the multiplier's slope
* (4/pi) I R stays flat over temperature. The preamps and the integrator take
* copies of the constant-gm core, which holds gm R of their stages.

.subckt bias vdd vss ibias ib_pmi ib_pmo ib_psi ib_pso ib_mult ib_int ib_fol ib_cm ib_cs

* ------------------------------------------------------------------------------
* Bench-current mirrors
* ------------------------------------------------------------------------------
XMd     ibias   ibias vss vss sg13_hv_nmos w=4u l=4u       $ 16 um2 per device, 2 % copy error sigma
XM5     ib_mult ibias vss vss sg13_hv_nmos w=2u l=4u       $ half of XMd, the multiplier scales it up
XM7     ib_fol  ibias vss vss sg13_hv_nmos w=2u l=4u       $ half of XMd, 5 uA
XM8     ib_cm   ibias vss vss sg13_hv_nmos w=4u l=8u       $ half of XMd's W/L, 5 uA at 32 um2
XM9     ib_cs   ibias vss vss sg13_hv_nmos w=4u l=8u       $ same as XM8

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
* MN2 is four copies of MN1 with Rs in its source, so gm of MN1 is 1/Rs.
XMN1    n1    n1    vss   vss   sg13_hv_nmos w=6u  l=2u    $ strong inversion, so gm tracks 1/Rs
XMN2a   p1    n1    s2    vss   sg13_hv_nmos w=6u  l=2u    $ same as XMN1
XMN2b   p1    n1    s2    vss   sg13_hv_nmos w=6u  l=2u    $ same as XMN1
XMN2c   p1    n1    s2    vss   sg13_hv_nmos w=6u  l=2u    $ same as XMN1
XMN2d   p1    n1    s2    vss   sg13_hv_nmos w=6u  l=2u    $ same as XMN1
XRs     s2    vss   vss   rppd  w=2u  l=90u                $ 11.7 kOhm, 11 uA at typ

XMP1    n1    p1    vdd   vdd   sg13_hv_pmos w=16u l=4u    $ 64 um2 for a close 1:1
XMP2    p1    p1    vdd   vdd   sg13_hv_pmos w=16u l=4u    $ same as XMP1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XMsp is a weak pull-up that sets su high while n1 sits at vss. XMsu then
* pulls the PMOS gates down into n1 until XMsn turns on and drops su.
XMsp    su    vss   vdd   vdd   sg13_hv_pmos w=0.5u l=40u  $ about 1 uA at 3.6 V
XMsn    su    n1    vss   vss   sg13_hv_nmos w=4u   l=1u   $ holds su near vss once n1 is up
XMsu    p1    su    n1    vss   sg13_hv_nmos w=1u   l=1u   $ off once su is down

* ------------------------------------------------------------------------------
* Constant-gm outputs
* ------------------------------------------------------------------------------
* The preamp outputs source their current, so each preamp saves a turnaround.
XMo1    ib_pmi  p1   vdd  vdd   sg13_hv_pmos w=8u  l=4u    $ half of XMP1, the preamp tail is four times this
XMo2    ib_pmo  p1   vdd  vdd   sg13_hv_pmos w=8u  l=4u    $ same as XMo1
XMo3    ib_psi  p1   vdd  vdd   sg13_hv_pmos w=8u  l=4u    $ same as XMo1
XMo4    ib_pso  p1   vdd  vdd   sg13_hv_pmos w=8u  l=4u    $ same as XMo1
XMo6    ib_int  n1   vss  vss   sg13_hv_nmos w=6u  l=2u    $ same as XMN1

XCn1    n1    vss   cap_cmim w=15u l=15u                   $ 0.34 pF, quiet output gates
XCp1    p1    vdd   cap_cmim w=10u l=10u                   $ 0.15 pF

Cw_ib   ibias vss 50f                                      $ wire estimate, gate bus
Cw_n1   n1    vss 50f                                      $ wire estimate, gate bus

.ends bias
