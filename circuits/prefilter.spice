* ------------------------------------------------------------------------------
* prefilter.spice   two-pole reference low-pass on the master's V2
* ------------------------------------------------------------------------------
* Each stage is the all-pass's second current inverter at a quarter of its size,
* with a quarter of the band bank, so both poles follow the master's 90-degree
* frequency and the 3rd and 5th harmonics of the reference fall by about 5
* and 13 against the fundamental. The last stage drives mi through four quarter
* copies, which carry the current of one core copy.

.subckt prefilter vdd vss in out v2n mid band1 band0

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Taken from the replica node, so the mirrors keep their Vds margin at every
* tuning point.
XMPb    vcn  mid  vdd  vdd  sg13_hv_pmos w=3u  l=1u        $ Itune/8
XMNb    vcn  vcn  vss  vss  sg13_hv_nmos w=0.5u l=4u       $ 2.8 Vov of the mirror, leaves 2 Vov across it
XCb     vcn  vss  cap_cmim w=14u l=14u                     $ 0.3 pF

* ------------------------------------------------------------------------------
* First stage (node in)
* ------------------------------------------------------------------------------
XM1a    in   in   vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ core W/L at Itune/4
XM2a    nda  v2n  in   in   sg13_hv_pmos w=6u  l=1u        $ same as XM1a, well on source
XMCda   nda  vcn  nsa  vss  sg13_hv_nmos w=2u  l=0.5u      $ mirror cascode
XMNda   nsa  nda  vss  vss  sg13_hv_nmos w=4u  l=2u        $ I2 mirror, long like the core's

* two copies into the second stage
XMPa1   lpb  in   vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMPa2   lpb  in   vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMCa1   lpb  vcn  nca1 vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNa1   nca1 nda  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda
XMCa2   lpb  vcn  nca2 vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNa2   nca2 nda  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda

* ------------------------------------------------------------------------------
* Second stage (node lpb)
* ------------------------------------------------------------------------------
XM1b    lpb  lpb  vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XM2b    ndb  v2n  lpb  lpb  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMCdb   ndb  vcn  nsb  vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNdb   nsb  ndb  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda

* four copies into mi, copied exactly by sig_input
XMPo1   out  lpb  vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMPo2   out  lpb  vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMPo3   out  lpb  vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMPo4   out  lpb  vdd  vdd  sg13_hv_pmos w=6u  l=1u        $ same as XM1a
XMCo1   out  vcn  nco1 vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNo1   nco1 ndb  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda
XMCo2   out  vcn  nco2 vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNo2   nco2 ndb  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda
XMCo3   out  vcn  nco3 vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNo3   nco3 ndb  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda
XMCo4   out  vcn  nco4 vss  sg13_hv_nmos w=2u  l=0.5u      $ same as XMCda
XMNo4   nco4 ndb  vss  vss  sg13_hv_nmos w=4u  l=2u        $ same as XMNda

* ------------------------------------------------------------------------------
* Quarter band banks
* ------------------------------------------------------------------------------
* The codes decode as in band_bank. Cx stands for a quarter of the section's
* larger gates on lp, and the switched capacitors are a quarter larger than a
* quarter of band_bank's, because 5 MHz in band 0 left the poles at 1.2 fref.
XCfa    in   vdd  cap_cmim w=18.4u l=18.4u                 $ 0.51 pF, a quarter of a section's band-3 node
XCxa    in   vdd  cap_cmim w=11u l=11u                     $ 0.18 pF
XCaa    in   baa  cap_cmim w=17.4u l=17.4u                 $ 1.25 times a quarter of XCa
XCba    in   bba  cap_cmim w=21.9u l=21.9u                 $ 1.25 times a quarter of XCb
XCca    in   bca  cap_cmim w=27.6u l=27.6u                 $ 1.25 times a quarter of XCc
XMSaa1  baa  band1 vdd vdd  sg13_hv_pmos w=15u  l=0.45u    $ a quarter of XMSa1
XMSaa0  baa  band0 vdd vdd  sg13_hv_pmos w=15u  l=0.45u    $ a quarter of XMSa0
XMSba   bba  band1 vdd vdd  sg13_hv_pmos w=15u  l=0.45u    $ a quarter of XMSb
XMSca1  bca  band1 sca vdd  sg13_hv_pmos w=25u  l=0.45u    $ a quarter of XMSc1
XMSca0  sca  band0 vdd vdd  sg13_hv_pmos w=25u  l=0.45u    $ a quarter of XMSc0

XCfb    lpb  vdd  cap_cmim w=18.4u l=18.4u                 $ same as XCfa
XCxb    lpb  vdd  cap_cmim w=11u l=11u                     $ same as XCxa
XCab    lpb  bab  cap_cmim w=17.4u l=17.4u                 $ same as XCaa
XCbb    lpb  bbb  cap_cmim w=21.9u l=21.9u                 $ same as XCba
XCcb    lpb  bcb  cap_cmim w=27.6u l=27.6u                 $ same as XCca
XMSab1  bab  band1 vdd vdd  sg13_hv_pmos w=15u  l=0.45u    $ same as XMSaa1
XMSab0  bab  band0 vdd vdd  sg13_hv_pmos w=15u  l=0.45u    $ same as XMSaa0
XMSbb   bbb  band1 vdd vdd  sg13_hv_pmos w=15u  l=0.45u    $ same as XMSba
XMScb1  bcb  band1 scb vdd  sg13_hv_pmos w=25u  l=0.45u    $ same as XMSca1
XMScb0  scb  band0 vdd vdd  sg13_hv_pmos w=25u  l=0.45u    $ same as XMSca0

* wire estimates
Cw_in   in   vss  10f
Cw_lpb  lpb  vss  10f
Cw_out  out  vss  10f

.ends prefilter
