* ------------------------------------------------------------------------------
* converter.spice   square-law tuning converter and V2 replica
* ------------------------------------------------------------------------------
* Mc turns vtune into Itune = Kc (vtune - Vtc)^2, which runs through a replica
* of one core PMOS pair, so every core branch rests at Itune and
* w0 = 4 sqrt(K Kc) (vtune - Vtc) / C is linear in vtune. A floor current
* keeps the stack alive at the low rail. Its gate line vfl is shared by master
* and slave, so that the two floors differ only by their own XMNf. At the high
* rail the clamp follower holds v2n at a headroom replica of the core's NMOS
* mirror, so V2 stops where the core's M2 would leave saturation, at any
* supply and corner.
* Loads outside the pair take mid and v2c, eighth-current copies of the
* replica, because signal from their gates on mr or v2n would move one
* section's V2 at fref.

.subckt converter vdd vss vtune v2n v2c mid vcn vcp vct ib vfl

* ------------------------------------------------------------------------------
* V2 replica stack
* ------------------------------------------------------------------------------
* Separate devices, since copies made with m share one mismatch draw. Each
* pair carries Itune at the core's density with four times the core's area.
XMRt1   mr   mr   vdd  vdd  sg13_hv_pmos w=34u l=2.83u     $ half the core W/L at 96 um2
XMRt2   mr   mr   vdd  vdd  sg13_hv_pmos w=34u l=2.83u     $ same as XMRt1
XMRb1   v2n  v2n  mr   mr   sg13_hv_pmos w=34u l=2.83u     $ same as XMRt1, well on source as the core M2
XMRb2   v2n  v2n  mr   mr   sg13_hv_pmos w=34u l=2.83u     $ same as XMRt1
XCd     v2n  vdd  cap_cmim w=18.4u l=18.4u                 $ 0.5 pF, V2 pole near 5 MHz with the replica at Itune

* ------------------------------------------------------------------------------
* Square-law V-to-I
* ------------------------------------------------------------------------------
* The floor sets each band's lowest 90-degree frequency, 1.6 times higher at
* fast_cold than at slow_hot. It is kept 11 to 15 % below the band table's
* lower edges at fast_cold, and high enough at slow_hot that the master's
* input node still passes a 20 MHz reference to the detector at the low rail.
XMc     v2n  vtune vss vss  sg13_hv_nmos w=12.7u l=17u     $ Kc 42 uA/V2 at 216 um2 for matching
XMNf    v2n  vfl  vss  vss  sg13_hv_nmos w=8u  l=27.4u     $ floor 6.6 uA at typ, 220 um2 for matching

* ------------------------------------------------------------------------------
* Copies for loads outside the pair
* ------------------------------------------------------------------------------
XMA     na   mr   vdd  vdd  sg13_hv_pmos w=8.5u l=2.83u    $ Itune/8, follows floor and clamp
XNA     na   na   vss  vss  sg13_hv_nmos w=2u  l=2u        $ diode of the Itune/8 copies, long for matching
XNB     mid  na   vss  vss  sg13_hv_nmos w=2u  l=2u        $ same as XNA, feeds the quiescent-level copy
XNC     v2c  na   vss  vss  sg13_hv_nmos w=2u  l=2u        $ same as XNA, feeds the V2 copy
XMM     mid  mid  vdd  vdd  sg13_hv_pmos w=3u  l=1u        $ core M1 at an eighth, the sections' quiescent level
XMV1    mv   mv   vdd  vdd  sg13_hv_pmos w=3u  l=1u        $ same as XMM
XMV2    v2c  v2c  mv   mv   sg13_hv_pmos w=3u  l=1u        $ same as XMM, well on source
XCm     mid  vdd  cap_cmim w=26u l=26u                     $ 1 pF
XCc     v2c  vdd  cap_cmim w=26u l=26u                     $ 1 pF

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
XMPi    ib   ib   vdd  vdd  sg13_hv_pmos w=8u  l=8u        $ 5 uA reference, so XMPr and the ib copies keep their currents

* ------------------------------------------------------------------------------
* Tap cascode bias
* ------------------------------------------------------------------------------
* The tap's cascodes get lines of their own at the levels of V2 and vcn, so the
* tap copies sit at the Vds of the section's other copies at every Itune. On
* V2 or vcn themselves the tap swing would reach the section (1 pF each).
XMPt1   mt   mt   vdd  vdd  sg13_hv_pmos w=1.5u l=1u       $ core M1 at a sixteenth, Itune/16
XMPt2   vcp  vcp  mt   mt   sg13_hv_pmos w=0.75u l=1u      $ core M2 at a 32nd, well on source, vcp about 0.1 V below V2
XNT     vcp  na   vss  vss  sg13_hv_nmos w=1u  l=2u        $ half of XNA, Itune/16
XCp     vcp  vdd  cap_cmim w=26u l=26u                     $ 1 pF takes up the tap swing through Cgd
XMPc    vct  mr   vdd  vdd  sg13_hv_pmos w=4.25u l=2.83u   $ half of XMPn, Itune/16
XMNc    vct  vct  vss  vss  sg13_hv_nmos w=0.75u l=16u     $ XMNn at twice its length, so vct sits at vcn
XCt     vct  vss  cap_cmim w=26u l=26u                     $ 1 pF, as XCp

* ------------------------------------------------------------------------------
* Core cascode bias
* ------------------------------------------------------------------------------
* vcn follows Itune, so the core mirrors keep their Vds margin up to the band
* top, where a fixed bias let them fall into triode and f90 fell with vtune.
XMPn    vcn  mr   vdd  vdd  sg13_hv_pmos w=8.5u l=2.83u    $ Itune/8
XMNn    vcn  vcn  vss  vss  sg13_hv_nmos w=0.75u l=8u      $ twice the mirror's Vov above its Vt
XCn     vcn  vss  cap_cmim w=18u l=18u                     $ 0.5 pF

* ------------------------------------------------------------------------------
* Headroom clamp
* ------------------------------------------------------------------------------
XMPr    rg   ib   vdd  vdd  sg13_hv_pmos w=4u  l=8u        $ 2.5 uA, 32 um2 for matching
XMRr2   rg   rg   r1   vss  sg13_hv_nmos w=7.6u l=10u      $ core NMOS mirror at its own density, 76 um2
XMRr1   r1   r1   vss  vss  sg13_hv_nmos w=7.6u l=10u      $ same as XMRr2
XMcl    vdd  rg   v2n  vss  sg13_hv_nmos w=4u  l=4u        $ off until v2n falls to r1, W/L for the replica's Itune

* wire estimates
Cw_mr   mr   vss  10f
Cw_mid  mid  vss  10f
Cw_v2c  v2c  vss  10f
Cw_vt   vtune vss 10f

.ends converter
