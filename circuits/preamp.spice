* ------------------------------------------------------------------------------
* preamp.spice   section-node preamplifier for the phase detector
* ------------------------------------------------------------------------------

.subckt preamp vdd vss in outp outn ib

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* ib is sourced by the constant-gm core, unlike the other blocks' ib pins.
XMN_ib   ib     ib     vss    vss    sg13_hv_nmos w=4u    l=4u  $ 5.5 uA
XMN_t    tail   ib     vss    vss    sg13_hv_nmos w=16u   l=4u  $ 22 uA
XC_ib    ib     vss    cap_cmim     w=10u   l=10u          $ 150 fF

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
* The reference is the input's own DC level, taken through a 400 kHz low-pass.
* A shared replica level sat 10 to 15 mV off the section nodes, which skewed
* the quads' duty cycle and put fref on vctrl. The filter's phase lead at fref
* is the same in every preamp, so it cancels between the two ports. The
* resistor's end capacitance loads the section node, so it is kept short.
XR_rf    in     rf     vss    rppd         w=0.5u  l=385u  $ 200 kOhm, about 18 fF at the node end
XC_rf    rf     vss    cap_cmim     w=37u   l=37u          $ 2 pF, 400 kHz with XR_rf, well below 5 MHz

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------
XM_in    outn   in     tail   vss    sg13_hv_nmos w=20u   l=0.5u $ near weak inversion, small gate on the section node
XM_rf    outp   rf     tail   vss    sg13_hv_nmos w=20u   l=0.5u $ same as XM_in
* The loads are twice the resistance at half the tail, which keeps the gain
* and the Miller capacitance on the section node, and moves the port pole
* from 40 to about 20 MHz.
XR_ln    vdd    outn   vss    rppd         w=2u    l=416u  $ 54 kOhm, gain about 6 near weak inversion
XR_lp    vdd    outp   vss    rppd         w=2u    l=416u  $ same as XR_ln

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_in    in     vss    2f                                  $ wire estimate
Cw_tail  tail   vss    3f                                  $ wire estimate
Cw_outp  outp   vss    10f                                 $ wire estimate
Cw_outn  outn   vss    10f                                 $ wire estimate

.ends preamp
