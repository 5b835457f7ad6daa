* ------------------------------------------------------------------------------
* multiplier.spice   interchanged Gilbert-cell phase detector
* ------------------------------------------------------------------------------
* Both ports switch both pairs of each cell, so the slope is (4/pi) I R of the
* tails and loads. The tails copy the bench current, which holds the slope
* flat over temperature.

.subckt multiplier vdd vss xp xn yp yn outp outn ib

* ------------------------------------------------------------------------------
* Bias and port levels
* ------------------------------------------------------------------------------
XMP_ib   ib     ib     vdd    vdd    sg13_hv_pmos w=4u     l=2u  $ 5 uA
XMP_lad  vl     ib     vdd    vdd    sg13_hv_pmos w=4u     l=2u  $ 5 uA into the ladder
XR_a     vl     vbn    vss    rppd         w=1u     l=400u  $ 104 kOhm, tail Vds 0.36 V
XMN_bn   vbn    vbn    vss    vss    sg13_hv_nmos w=5u     l=4u  $ tail reference at 5 uA
XC_vl    vl     vss    cap_cmim     w=18u    l=18u         $ 0.5 pF, shared by four gates

* The tails carry 11.5 uA, not 10 uA, because the preamp pole fell from 40 to
* 20 MHz and the quads no longer switch fully at 40 MHz. The slope then stays
* at least what it was with 10 uA tails at 5 to 40 MHz.
XMN_ta   ta     vbn    vss    vss    sg13_hv_nmos w=11.5u  l=4u  $ cell A 11.5 uA
XMN_tb   tb     vbn    vss    vss    sg13_hv_nmos w=11.5u  l=4u  $ cell B 11.5 uA

* ------------------------------------------------------------------------------
* Lower-port coupling
* ------------------------------------------------------------------------------
* The quads sit on the preamp outputs directly. A common offset there only
* moves the duty cycle, which averages out at 90 degrees. The lower pairs need
* a lower level, so they are coupled with a corner of 230 kHz. The bias
* resistors stay narrow, since their own capacitance at the gate end grows
* with width at a given resistance.
XC_ayp   yp     ayp    cap_cmim     w=36.5u  l=36.5u       $ 2 pF, halves the bias resistor's load on the port
XC_ayn   yn     ayn    cap_cmim     w=36.5u  l=36.5u       $ same as XC_ayp
XC_bxp   xp     bxp    cap_cmim     w=36.5u  l=36.5u       $ same as XC_ayp
XC_bxn   xn     bxn    cap_cmim     w=36.5u  l=36.5u       $ same as XC_ayp

XR_ayp   ayp    vl     vss    rppd         w=0.5u   l=650u  $ 340 kOhm
XR_ayn   ayn    vl     vss    rppd         w=0.5u   l=650u  $ same as XR_ayp
XR_bxp   bxp    vl     vss    rppd         w=0.5u   l=650u  $ same as XR_ayp
XR_bxn   bxn    vl     vss    rppd         w=0.5u   l=650u  $ same as XR_ayp

* ------------------------------------------------------------------------------
* Cell A, x on the quad
* ------------------------------------------------------------------------------
XMA_l1   sa1    ayp    ta     vss    sg13_hv_nmos w=4u     l=1u  $ switched, its offset only moves the duty cycle
XMA_l2   sa2    ayn    ta     vss    sg13_hv_nmos w=4u     l=1u  $ same as XMA_l1
XMA_u1   outn   xp     sa1    vss    sg13_hv_nmos w=8u     l=2u  $ 16 um2, offset 0.4 % of the port
XMA_u2   outp   xn     sa1    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1
XMA_u3   outp   xp     sa2    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1
XMA_u4   outn   xn     sa2    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1

* ------------------------------------------------------------------------------
* Cell B, y on the quad
* ------------------------------------------------------------------------------
XMB_l1   sb1    bxp    tb     vss    sg13_hv_nmos w=4u     l=1u  $ same as XMA_l1
XMB_l2   sb2    bxn    tb     vss    sg13_hv_nmos w=4u     l=1u  $ same as XMA_l1
XMB_u1   outn   yp     sb1    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1
XMB_u2   outp   yn     sb1    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1
XMB_u3   outp   yp     sb2    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1
XMB_u4   outn   yn     sb2    vss    sg13_hv_nmos w=8u     l=2u  $ same as XMA_u1

* ------------------------------------------------------------------------------
* Loads and ripple filter
* ------------------------------------------------------------------------------
XR_lp    vdd    outp   vss    rppd         w=2u     l=569u  $ 74 kOhm, 0.05 % matching
XR_ln    vdd    outn   vss    rppd         w=2u     l=569u  $ same as XR_lp
XC_rip   outp   outn   cap_cmim     w=25.8u  l=25.8u       $ 1 pF across, pole 700 kHz with the integrator's input

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_ayp   ayp    vss    3f                                  $ wire estimate
Cw_ayn   ayn    vss    3f                                  $ wire estimate
Cw_bxp   bxp    vss    3f                                  $ wire estimate
Cw_bxn   bxn    vss    3f                                  $ wire estimate
Cw_sa1   sa1    vss    3f                                  $ wire estimate
Cw_sa2   sa2    vss    3f                                  $ wire estimate
Cw_sb1   sb1    vss    3f                                  $ wire estimate
Cw_sb2   sb2    vss    3f                                  $ wire estimate
Cw_outp  outp   vss    20f                                 $ wire estimate
Cw_outn  outn   vss    20f                                 $ wire estimate

.ends multiplier
