* ------------------------------------------------------------------------------
* converter.spice   square-law tuning converter and V2 replica
* ------------------------------------------------------------------------------
* Mc turns vtune into 2 Itune = Kc (vtune - Vtc)^2, which runs through a replica
* of two core PMOS at twice their width, so every core branch rests at Itune
* and w0 = 4 sqrt(K Kc) (vtune - Vtc) / C is linear in vtune. A floor current
* keeps the stack alive at the low rail. At the high rail the clamp follower
* holds v2n at a headroom replica of the core's NMOS mirror, so V2 stops where
* the core's M2 would leave saturation, at any supply and corner.

.subckt converter vdd vss vtune v2n mid vcn vcp ib

* ------------------------------------------------------------------------------
* V2 replica stack
* ------------------------------------------------------------------------------
XMRt    mid  mid  vdd  vdd  sg13_hv_pmos w=24u l=1u m=2    $ twice the core at 2 Itune
XMRb    v2n  v2n  mid  mid  sg13_hv_pmos w=24u l=1u m=2    $ well on source, as the core M2
XCd     v2n  vdd  cap_cmim w=26u l=26u                     $ 1 pF, keeps signal off V2, pole above 5 MHz

* ------------------------------------------------------------------------------
* Square-law V-to-I
* ------------------------------------------------------------------------------
XMc     v2n  vtune vss vss  sg13_hv_nmos w=3u  l=2u        $ Kc 85 uA/V2, 40 uA at 0.7 V overdrive

* ------------------------------------------------------------------------------
* Reference, cascode bias, floor and clamp
* ------------------------------------------------------------------------------
XMPi    ib   ib   vdd  vdd  sg13_hv_pmos w=4u  l=2u        $ takes the 10 uA reference
XMPc    vcn  ib   vdd  vdd  sg13_hv_pmos w=1u  l=2u        $ 2.5 uA
XMNc    vcn  vcn  vss  vss  sg13_hv_nmos w=0.5u l=4u       $ Vov 0.6 V, sets the cascodes' Vds margin
XMNf    v2n  vcn  vss  vss  sg13_hv_nmos w=1u  l=4u        $ floor 5 uA, w0 near 0.4 of the band top
XMPp    vcp  ib   vdd  vdd  sg13_hv_pmos w=1u  l=2u        $ 2.5 uA
XMNp    vcp  vcp  vss  vss  sg13_hv_nmos w=0.5u l=4u       $ tap cascode bias, 1.2 V
XCp     vcp  vss  cap_cmim w=26u l=26u                     $ 1 pF takes up the tap swing through Cgd
XMPr    rg   ib   vdd  vdd  sg13_hv_pmos w=1u  l=2u        $ 2.5 uA
XMRr2   rg   rg   r1   vss  sg13_hv_nmos w=2u  l=1u        $ core NMOS mirror at its own density
XMRr1   r1   r1   vss  vss  sg13_hv_nmos w=2u  l=1u        $ same as XMRr2
XMcl    vdd  rg   v2n  vss  sg13_hv_nmos w=2u  l=1u        $ off until v2n falls to r1

* wire estimates
Cw_mid  mid  vss  10f
Cw_vt   vtune vss 10f

.ends converter
