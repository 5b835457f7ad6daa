* ------------------------------------------------------------------------------
* follower.spice   two-stage Miller OTA for the tuning buffer
* ------------------------------------------------------------------------------

.subckt follower vdd vss inp inn out ib

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMPB    ib    ib    vdd   vdd   sg13_hv_pmos w=50u l=1u    $ 5 uA reference diode
XMPT    tail  ib    vdd   vdd   sg13_hv_pmos w=100u l=1u   $ 10 uA tail, twice XMPB, 0.15 V headroom
XMP6    out   ib    vdd   vdd   sg13_hv_pmos w=180u l=1u   $ 18 uA output stage, enough for the Mc gates and 1 pF

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bulk tied to source: without body effect the pair reaches vdd-0.8 V at ss, 3.0 V.

XMP1    nm    inn   tail  tail  sg13_hv_pmos w=200u l=0.5u  $ weak inversion, low Vsg
XMP2    n1    inp   tail  tail  sg13_hv_pmos w=200u l=0.5u  $ weak inversion, low Vsg
XMN3    nm    nm    vss   vss   sg13_hv_nmos w=20u  l=1u   $ 5 uA, density of output device
XMN4    n1    nm    vss   vss   sg13_hv_nmos w=20u  l=1u   $ 5 uA, density of output device

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------

XMN5    out   n1    vss   vss   sg13_hv_nmos w=72u  l=1u   $ 3.6 times XMN4 for no systematic offset
XRz     n1    nz    vss   rppd w=2u l=62u                  $ 8 kOhm, zero near 12 MHz
XCc     nz    out   cap_cmim w=38.3u l=38.3u               $ 2.2 pF, unity gain 6 to 12 MHz

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_tail tail  vss   20f                                    $ wire estimate
Cw_nm   nm    vss   10f                                    $ wire estimate
Cw_n1   n1    vss   20f                                    $ wire estimate
Cw_out  out   vss   30f                                    $ wire estimate

.ends follower
