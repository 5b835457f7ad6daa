* ------------------------------------------------------------------------------
* preamp.spice   section-node preamplifier for the phase detector
* ------------------------------------------------------------------------------

.subckt preamp vdd vss in outp outn ib

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMP_ib   ib     ib     vdd    vdd    sg13_hv_pmos w=8u    l=2u  $ 10 uA, Vov 0.35 V
XMP_nb   nb     ib     vdd    vdd    sg13_hv_pmos w=1u    l=2u  $ 1:8, about 2 uA turnaround
XMN_nb   nb     nb     vss    vss    sg13_hv_nmos w=1u    l=4u  $ tail reference
XMN_t1   tail1  nb     vss    vss    sg13_hv_nmos w=6.9u  l=4u  $ 10 uA, Vdsat 0.25 V
XMN_t2   tail2  nb     vss    vss    sg13_hv_nmos w=14.9u l=4u  $ 22 uA
XC_nb    nb     vss    cap_cmim     w=10u   l=10u          $ 150 fF, tail gates quiet at 2 fref

* ------------------------------------------------------------------------------
* Node low-pass
* ------------------------------------------------------------------------------
* This branch and one gate are all the section node sees. The resistor stays at
* minimum width, because its own capacitance at the node end (27 fF) grows
* with width while the resistance must stay at 300 kOhm.
XR_lp    in     lp     vss    rppd         w=0.5u  l=577u  $ 300 kOhm
XC_lp    lp     vss    cap_cmim     w=19u   l=19u          $ 0.54 pF, corner 1 MHz

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XM_in    d1n    in     tail1  vss    sg13_hv_nmos w=5u    l=0.5u  $ gm 85 uS at 5 uA, Cgd 1.5 fF
XM_lp    d1p    lp     tail1  vss    sg13_hv_nmos w=5u    l=0.5u  $ same as XM_in
XR_1n    vdd    d1n    vss    rppd         w=0.5u  l=131u  $ 68 kOhm, gain 4.6, pole 90 MHz
XR_1p    vdd    d1p    vss    rppd         w=0.5u  l=131u  $ same as XR_1n

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* The port swing is bounded by the load drop (0.29 V a side), so the stage is
* run at 11 uA a side to keep the 0.27 V port level out of hard limiting.
XM_2n    outn   d1p    tail2  vss    sg13_hv_nmos w=12u   l=0.5u  $ gm 190 uS at 11 uA
XM_2p    outp   d1n    tail2  vss    sg13_hv_nmos w=12u   l=0.5u  $ same as XM_2n
XR_2n    vdd    outn   vss    rppd         w=1u    l=100u  $ 26 kOhm, gain 3.9, pole 47 MHz
XR_2p    vdd    outp   vss    rppd         w=1u    l=100u  $ same as XR_2n

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_in    in     vss    2f                                  $ wire estimate
Cw_d1n   d1n    vss    5f                                  $ wire estimate
Cw_d1p   d1p    vss    5f                                  $ wire estimate
Cw_outp  outp   vss    10f                                 $ wire estimate
Cw_outn  outn   vss    10f                                 $ wire estimate

.ends preamp
