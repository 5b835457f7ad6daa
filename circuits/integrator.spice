* ------------------------------------------------------------------------------
* integrator.spice   folded-cascode OTA-C tuning integrator
* ------------------------------------------------------------------------------

.subckt integrator vdd vss inp inn out ib

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMPB    ib    ib    vdd   vdd   sg13_hv_pmos w=20u  l=4u   $ 10 uA reference diode
XMPB1   nb    ib    vdd   vdd   sg13_hv_pmos w=3.8u l=4u   $ 2 uA copy
XMPB2   vbn   ib    vdd   vdd   sg13_hv_pmos w=1.9u l=4u   $ 1 uA copy
XMNB    nb    nb    vss   vss   sg13_hv_nmos w=4u   l=4u   $ 2 uA diode
XMNT    tail  nb    vss   vss   sg13_hv_nmos w=16u  l=4u   $ 8 uA tail
XMNS    vbp   nb    vss   vss   sg13_hv_nmos w=2u   l=4u   $ 1 uA replica sink

* PMOS cascode gate: the same resistor drop as the fold loads, so the fold
* current tracks ib through a resistor ratio and not through a Vt.
XRrep   vdd   rp    vss   rppd w=1u l=696u                 $ 0.18 V at 1 uA
XMPR    rp    vbp   vbp   vdd   sg13_hv_pmos w=80u l=4u ng=2    $ cascode density at 1 uA

* NMOS cascode gate: the cascode sources sit at the 0.23 V drop of XRx, 0.12 V
* above the mirror resistors, which leaves the bottom 0.4 V of output range.
XMNR    vbn   vbn   rx    vss   sg13_hv_nmos w=16u  l=4u   $ cascode density at 1 uA
XRx     rx    vss   vss   rppd w=1u l=890u                 $ 0.23 V at 1 uA

* ------------------------------------------------------------------------------
* Degenerated input pair
* ------------------------------------------------------------------------------
* About 45 % of the signal current is lost in the fold resistors, so the pair
* is set to 12 uS for an output transconductance of 6.8 uS.

XMN1    folda inp   sa    vss   sg13_hv_nmos w=120u l=10u ng=4  $ 0.29 mV sigma, about 1 pF seen by the ripple filter
XMN2    foldb inn   sb    vss   sg13_hv_nmos w=120u l=10u ng=4  $ 0.29 mV sigma, about 1 pF seen by the ripple filter
XRs1    sa    tail  vss   rppd w=4u l=1046u                $ gm 12 uS, linear to 0.4 V
XRs2    sb    tail  vss   rppd w=4u l=1046u                $ gm 12 uS, linear to 0.4 V

* ------------------------------------------------------------------------------
* Fold loads and PMOS cascodes
* ------------------------------------------------------------------------------

XRt1    vdd   folda vss   rppd w=6u l=640u                 $ 6.5 uA at 0.18 V, 0.03 % match
XRt2    vdd   foldb vss   rppd w=6u l=640u                 $ 6.5 uA at 0.18 V, 0.03 % match
XMPC1   na    vbp   folda vdd   sg13_hv_pmos w=200u l=4u ng=4   $ 0.3 mV sigma, small enough for vbp to settle in 3 us
XMPC2   out   vbp   foldb vdd   sg13_hv_pmos w=200u l=4u ng=4   $ 0.3 mV sigma, small enough for vbp to settle in 3 us

* ------------------------------------------------------------------------------
* Cascoded NMOS mirror
* ------------------------------------------------------------------------------

XMNC1   ka    vbn   xa    vss   sg13_hv_nmos w=40u  l=4u   $ 2.4 uA, low Vdsat
XMNC2   kb    vbn   xb    vss   sg13_hv_nmos w=40u  l=4u   $ 2.4 uA, low Vdsat

* The upper pair stays in triode below about vdd-1.6 V and takes the drain
* voltage above it. Without it the NMOS cascode sees 2.7 V at the top of the
* output range, and its impact-ionization current costs 10 to 20 dB of gain.
XMNK1   na    vbp   ka    vss   sg13_hv_nmos w=40u  l=4u   $ shield, matches the output side
XMNK2   out   vbp   kb    vss   sg13_hv_nmos w=40u  l=4u   $ shield, few mV in triode
XMNM1   xa    na    ra    vss   sg13_hv_nmos w=180u l=5u ng=6   $ 0.42 mV sigma, mirror pole near 2 MHz
XMNM2   xb    na    rb    vss   sg13_hv_nmos w=180u l=5u ng=6   $ 0.42 mV sigma, mirror pole near 2 MHz
XRb1    ra    vss   vss   rppd w=4u l=677u                 $ 0.1 V at 2.4 uA
XRb2    rb    vss   vss   rppd w=4u l=677u                 $ 0.1 V at 2.4 uA

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------

XCint   out   vss   cap_cmim w=81u l=81u                   $ 10 pF, fu 110 kHz against Km 0.9 V/rad

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_folda folda vss 30f                                     $ wire estimate
Cw_foldb foldb vss 30f                                     $ wire estimate
Cw_na    na    vss 40f                                     $ wire estimate, mirror gates
Cw_tail  tail  vss 20f                                     $ wire estimate
Cw_out   out   vss 50f                                     $ wire estimate, to follower

.ends integrator
