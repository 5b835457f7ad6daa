* ------------------------------------------------------------------------------
* allpass.spice   first-order current-mode all-pass section
* ------------------------------------------------------------------------------
* Two square-law current inverters after Bult and Wallinga (Fig. 2 of the
* paper on the CMOS analog delay line). The first inverter takes the section
* current at in and gives three copies of its inverse: tap, direct output and
* feed. The second inverter low-passes the feed on the band capacitor and
* returns twice its inverse to out, so out = in (1 - sRC)/(1 + sRC).
* The core is PMOS with each M2 well tied to its own source to remove body
* effect. v2n is vdd minus V2, set by the converter's replica stack.

.subckt allpass vdd vss in out tap v2n vcn vcp vct band1 band0

* ------------------------------------------------------------------------------
* First inverter (input node in, no capacitor)
* ------------------------------------------------------------------------------
XM1a    in   in   vdd  vdd  sg13_hv_pmos w=23.4u l=0.975u  $ area at 0.95 with the band-3 C, in and out stay at 0.3 C
XM2a    nda  v2n  in   in   sg13_hv_pmos w=23.4u l=0.975u  $ same as M1a, well on source
XMCda   nda  vcn  nsa  vss  sg13_hv_nmos w=8u  l=0.5u      $ cascode keeps the mirror at one Vds
XMNda   nsa  nda  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ Vov 0.28 V at 12 uA, L for matching

* tap output, cascoded so that the load on tap never reaches in
XMP1a   tc1a in   vdd  vdd  sg13_hv_pmos w=23.4u l=0.975u  $ same as XM1a
XMQ1a   tap  vcp  tc1a tc1a sg13_hv_pmos w=23.4u l=0.975u  $ gate at V2 on a line of its own, so tc1a sits at in
XMC1a   tap  vct  ns1a vss  sg13_hv_nmos w=8u  l=0.5u      $ gate at vcn on a line of its own, as XMCda
XMN1a   ns1a nda  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ same as XMNda

* direct output, the -1 term
XMP2a   out  in   vdd  vdd  sg13_hv_pmos w=29.28u l=1.22u  $ XM1a's W/L at 1.6 times its area
XMC2a   out  vcn  ns2a vss  sg13_hv_nmos w=8u  l=0.5u      $ same as XMCda
XMN2a   ns2a nda  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ same as XMNda

* feed into the low-pass
XMP3a   lp   in   vdd  vdd  sg13_hv_pmos w=29.28u l=1.22u  $ same as XMP2a, only their ratio sets the phase
XMC3a   lp   vcn  ns3a vss  sg13_hv_nmos w=8u  l=0.5u      $ same as XMCda
XMN3a   ns3a nda  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ same as XMNda

* ------------------------------------------------------------------------------
* Second inverter (node lp on the band capacitor)
* ------------------------------------------------------------------------------
* Keep these at the size of the first inverter. At 48/2 they took a share of
* the PMOS mismatch off, but M2b's gate coupled lp into V2 and its drain slowed
* ndb, and the slave's gain rose 1.2 dB towards fref at 20 MHz.
XM1b    lp   lp   vdd  vdd  sg13_hv_pmos w=23.4u l=0.975u  $ same as XM1a
XM2b    ndb  v2n  lp   lp   sg13_hv_pmos w=23.4u l=0.975u  $ same as XM1a
XMCdb   ndb  vcn  nsb  vss  sg13_hv_nmos w=8u  l=0.5u      $ same as XMCda
XMNdb   nsb  ndb  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ same as XMNda

* two outputs summed into out, the 2/(1 + sRC) term
XMP1b   out  lp   vdd  vdd  sg13_hv_pmos w=23.4u l=0.975u  $ same as XM1a
XMC1b   out  vcn  ns1b vss  sg13_hv_nmos w=8u  l=0.5u      $ same as XMCda
XMN1b   ns1b ndb  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ same as XMNda
XMP2b   out  lp   vdd  vdd  sg13_hv_pmos w=23.4u l=0.975u  $ same as XM1a
XMC2b   out  vcn  ns2b vss  sg13_hv_nmos w=8u  l=0.5u      $ same as XMCda
XMN2b   ns2b ndb  vss  vss  sg13_hv_nmos w=7.5u l=2.5u     $ same as XMNda

* ------------------------------------------------------------------------------
* Band capacitor bank
* ------------------------------------------------------------------------------
Xbank   lp   vdd  band1 band0 band_bank

.ends allpass
