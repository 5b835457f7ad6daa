* ------------------------------------------------------------------------------
* ref_input.spice   constant-amplitude reference transconductor
* ------------------------------------------------------------------------------
* A capacitive divider takes the pad down by five onto an NMOS pair whose tail
* is Itune from the section's replica. The pair's transconductance then
* follows sqrt(K Itune) like the section's input conductance 1/R, so mi keeps
* about 80 mV peak for 0.2 V at the pad over the whole tuning range.

.subckt ref_input vdd vss pad mid out

* ------------------------------------------------------------------------------
* Pad divider and common mode
* ------------------------------------------------------------------------------
XCc     pad  ga   cap_cmim w=18u l=18u                     $ 0.5 pF, with Cg gives pad/5
XCg     ga   vss  cap_cmim w=36u l=36u                     $ 2 pF
XCcb    gb   vss  cap_cmim w=18u l=18u                     $ same divider load on the quiet side
XCgb    gb   vss  cap_cmim w=36u l=36u                     $ same as XCg
XRa     ga   vcm  vss  rppd w=0.5u l=385u                  $ 200 k, input corner 320 kHz
XRb     gb   vcm  vss  rppd w=0.5u l=385u                  $ same as XRa
XRt     vdd  vcm  vss  rppd w=0.5u l=640u                  $ vcm at half supply, 5 uA
XRl     vcm  vss  vss  rppd w=0.5u l=640u                  $ same as XRt
XCv     vcm  vss  cap_cmim w=26u l=26u                     $ 1 pF against supply noise

* ------------------------------------------------------------------------------
* Tail from the replica
* ------------------------------------------------------------------------------
XMPt    nt   mid  vdd  vdd  sg13_hv_pmos w=3u  l=1u        $ Itune/8 at the replica's Vgs
XMNt    nt   nt   vss  vss  sg13_hv_nmos w=2u  l=2u        $ an eighth of XMNtc, so the tail is Itune
XMNtc   tail nt   vss  vss  sg13_hv_nmos w=16u l=2u        $ Itune, 2 um units as XMNt, since a 1 um XMNt left mi 10 % low

* ------------------------------------------------------------------------------
* Pair and output mirror
* ------------------------------------------------------------------------------
XMNa    na   ga   tail vss  sg13_hv_nmos w=24u l=1u        $ sets mi near 80 mV, which keeps slow_hot's offset term small
XMNb    out  gb   tail vss  sg13_hv_nmos w=24u l=1u        $ same as XMNa
XMPd    na   na   vdd  vdd  sg13_hv_pmos w=12u l=1u        $ core density at Itune/2, so out sits at its Vds
XMPo    out  na   vdd  vdd  sg13_hv_pmos w=12u l=1u        $ same as XMPd

* wire estimates
Cw_ga   ga   vss  5f
Cw_gb   gb   vss  5f
Cw_out  out  vss  10f

.ends ref_input
