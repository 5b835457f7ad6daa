* ------------------------------------------------------------------------------
* multiplier.spice   interchanged Gilbert-cell phase detector
* ------------------------------------------------------------------------------

.subckt multiplier vdd vss xp xn yp yn outp outn ib

* ------------------------------------------------------------------------------
* Bias and port levels
* ------------------------------------------------------------------------------
XMP_ib   ib     ib     vdd    vdd    sg13_hv_pmos w=8u     l=2u  $ 10 uA, Vov 0.35 V
XMP_lad  vu     ib     vdd    vdd    sg13_hv_pmos w=8u     l=2u  $ 10 uA into the ladder
XR_b     vu     vl     vss    rppd         w=1u     l=308u  $ 80 kOhm, lower-pair Vds 0.65 V
XR_a     vl     vbn    vss    rppd         w=1u     l=200u  $ 52 kOhm, tail Vds 0.36 V
XMN_bn   vbn    vbn    vss    vss    sg13_hv_nmos w=10u    l=4u  $ tail reference
XC_vu    vu     vss    cap_cmim     w=10u    l=10u         $ 150 fF, 2 fref return
XC_vl    vl     vss    cap_cmim     w=10u    l=10u         $ 150 fF, 2 fref return

XMN_ta   ta     vbn    vss    vss    sg13_hv_nmos w=10u    l=4u  $ cell A 10 uA, 40 um2 for cell balance
XMN_tb   tb     vbn    vss    vss    sg13_hv_nmos w=10u    l=4u  $ cell B 10 uA

* ------------------------------------------------------------------------------
* Port coupling
* ------------------------------------------------------------------------------
* The lower coupling capacitors are trimmed so that upper and lower gate nodes
* carry the same total capacitance (0.77 pF). Both port kinds then share one
* coupling corner (1 MHz) and one phase lead, which keeps the lead out of the
* balance between the two cells.
XC_axp   xp     axp    cap_cmim     w=21.6u  l=21.6u       $ 0.70 pF onto 69 fF
XC_axn   xn     axn    cap_cmim     w=21.6u  l=21.6u       $ same as XC_axp
XC_byp   yp     byp    cap_cmim     w=21.6u  l=21.6u       $ same as XC_axp
XC_byn   yn     byn    cap_cmim     w=21.6u  l=21.6u       $ same as XC_axp
XC_ayp   yp     ayp    cap_cmim     w=21.85u l=21.85u      $ 0.72 pF onto 50 fF
XC_ayn   yn     ayn    cap_cmim     w=21.85u l=21.85u      $ same as XC_ayp
XC_bxp   xp     bxp    cap_cmim     w=21.85u l=21.85u      $ same as XC_ayp
XC_bxn   xn     bxn    cap_cmim     w=21.85u l=21.85u      $ same as XC_ayp

XR_axp   axp    vu     vss    rppd         w=0.5u   l=385u  $ 200 kOhm, 18 fF at the gate
XR_axn   axn    vu     vss    rppd         w=0.5u   l=385u  $ same as XR_axp
XR_byp   byp    vu     vss    rppd         w=0.5u   l=385u  $ same as XR_axp
XR_byn   byn    vu     vss    rppd         w=0.5u   l=385u  $ same as XR_axp
XR_ayp   ayp    vl     vss    rppd         w=0.5u   l=385u  $ same as XR_axp
XR_ayn   ayn    vl     vss    rppd         w=0.5u   l=385u  $ same as XR_axp
XR_bxp   bxp    vl     vss    rppd         w=0.5u   l=385u  $ same as XR_axp
XR_bxn   bxn    vl     vss    rppd         w=0.5u   l=385u  $ same as XR_axp

* ------------------------------------------------------------------------------
* Cell A, x on the quad
* ------------------------------------------------------------------------------
XMA_l1   sa1    ayp    ta     vss    sg13_hv_nmos w=3u     l=3.3u  $ Veff 0.36 V at 5 uA
XMA_l2   sa2    ayn    ta     vss    sg13_hv_nmos w=3u     l=3.3u  $ same as XMA_l1
XMA_u1   outn   axp    sa1    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ Veff 0.36 V at 2.5 uA, 8.2 um2
XMA_u2   outp   axn    sa1    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1
XMA_u3   outp   axp    sa2    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1
XMA_u4   outn   axn    sa2    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1

* ------------------------------------------------------------------------------
* Cell B, y on the quad
* ------------------------------------------------------------------------------
XMB_l1   sb1    bxp    tb     vss    sg13_hv_nmos w=3u     l=3.3u  $ same as XMA_l1
XMB_l2   sb2    bxn    tb     vss    sg13_hv_nmos w=3u     l=3.3u  $ same as XMA_l1
XMB_u1   outn   byp    sb1    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1
XMB_u2   outp   byn    sb1    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1
XMB_u3   outp   byp    sb2    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1
XMB_u4   outn   byn    sb2    vss    sg13_hv_nmos w=1.9u   l=4.3u  $ same as XMA_u1

* ------------------------------------------------------------------------------
* Loads and ripple filter
* ------------------------------------------------------------------------------
XR_lp    vdd    outp   vss    rppd         w=2u     l=569u  $ 74 kOhm, 0.05 % matching
XR_ln    vdd    outn   vss    rppd         w=2u     l=569u  $ same as XR_lp
XC_rip   outp   outn   cap_cmim     w=25.8u  l=25.8u       $ 1 pF across, pole 700 kHz with the integrator's input

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_axp   axp    vss    3f                                  $ wire estimate
Cw_axn   axn    vss    3f                                  $ wire estimate
Cw_ayp   ayp    vss    3f                                  $ wire estimate
Cw_ayn   ayn    vss    3f                                  $ wire estimate
Cw_byp   byp    vss    3f                                  $ wire estimate
Cw_byn   byn    vss    3f                                  $ wire estimate
Cw_bxp   bxp    vss    3f                                  $ wire estimate
Cw_bxn   bxn    vss    3f                                  $ wire estimate
Cw_sa1   sa1    vss    3f                                  $ wire estimate
Cw_sa2   sa2    vss    3f                                  $ wire estimate
Cw_sb1   sb1    vss    3f                                  $ wire estimate
Cw_sb2   sb2    vss    3f                                  $ wire estimate
Cw_outp  outp   vss    20f                                 $ wire estimate
Cw_outn  outn   vss    20f                                 $ wire estimate

.ends multiplier
