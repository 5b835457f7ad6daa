* ------------------------------------------------------------------------------
* section_pair.spice   matched master and slave all-pass sections
* ------------------------------------------------------------------------------
* Master and slave are the same cells with the same loads: each output node
* carries a tap dummy and a preamp, so mo and so see one load. The sections,
* their banks and the dummies are the drawn section_core.
* The master's preamps are the detector's own and sit outside, so the slave
* carries replicas of them here, with dummy loads in place of the multiplier.
* The master's tap drains into a class-AB follower pair near 1.2 V, the
* slave's into sig_out.
* The tap branch is cascoded, so neither load reaches the sections.
* The prefilter takes its V2 from the master converter's copy at v2nm, not
* from v2m, because its signal on v2m would reach the master alone.

.include section_core.spice
.include converter.spice
.include preamp.spice

.subckt section_pair vdd vss mi mo si so sig_out vtune band1 band0 midm mids ibm ibs ibpsi ibpso v2nm

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------
Xconvm  vdd vss vtune v2m v2nm midm vcnm vcpm vctm ibm vfl converter

* master's tap load
* The tap swings by the mi current, about 50 uA peak. A 10 uA diode clipped it
* from 0.2 to 1.2 V, and the tap cascodes left saturation on the low side,
* which moved the master against the slave by 0.5 %. The follower pair holds
* tapm within a few hundred mV, where both cascodes stay saturated.
XMtb    tgn  ibm  vdd  vdd  sg13_hv_pmos w=2u  l=2u        $ 5 uA from the converter's reference
XMtsn   tgn  tgn  tm   vss  sg13_hv_nmos w=8u  l=1u        $ string diode, source near tapm as XMtfn's
XMtsp   tgp  tgp  tm   tm   sg13_hv_pmos w=16u l=1u        $ string diode, well on source as XMtfp's
XRtb    tgp  vss  vss  rppd w=1u l=309u                    $ 80 kOhm, tgp near 0.4 V, so tapm sits near 1.2 V like sig_out
XMtfn   vdd  tgn  tapm vss  sg13_hv_nmos w=4u  l=1u        $ half of XMtsn, 2.5 uA at rest, sources the tap's low half
XMtfp   vss  tgp  tapm tapm sg13_hv_pmos w=8u  l=1u        $ half of XMtsp, sinks the tap's high half

* ------------------------------------------------------------------------------
* Slave
* ------------------------------------------------------------------------------
Xconvs  vdd vss vts v2ns v2cs mids vcns vcps vcts ibs vfl converter

* ------------------------------------------------------------------------------
* Drawn sections
* ------------------------------------------------------------------------------
Xcore   vdd vss mi mo tapm si so sig_out v2m vcnm vcpm vctm v2ns vcns vcps vcts band1 band0 section_core

* ------------------------------------------------------------------------------
* Slave tuning filter
* ------------------------------------------------------------------------------
* Outside the loop, so it costs no margin. At fast_cold and 20 MHz it takes
* the follower's noise at so from 22 uV to under 6 uV.
XRvt    vtune vts vss  rppd w=2u l=200u                    $ 26 kOhm, 600 kHz with XCvt, settled in 1 us
XCvt    vts  vss  cap_cmim w=82u l=82u                     $ 10 pF, its own kT/C is under 5 uV at so

* ------------------------------------------------------------------------------
* Shared floor bias
* ------------------------------------------------------------------------------
* One gate line for both converters' floor devices. With a chain of its own in
* each converter, the floors differed through five devices and the two 10 uA
* references, which took 0.47 % sigma of the pair's tracking at fast_cold 5 MHz.
XMPf    vfl  ibm  vdd  vdd  sg13_hv_pmos w=2u  l=4u        $ 2.5 uA from the master's reference
XMNfl   vfl  vfl  vss  vss  sg13_hv_nmos w=3.43u l=27.4u   $ XMNf's L at 0.43 of its W/L, so each floor is 6.6 uA at typ
XCfl    vfl  vss  cap_cmim w=26u l=26u                     $ 1 pF keeps the slave's V2 signal off the master

* ------------------------------------------------------------------------------
* Detector-input replicas on the slave
* ------------------------------------------------------------------------------
Xpresi  vdd vss si rsip rsin ibpsi preamp
Xpreso  vdd vss so rsop rson ibpso preamp
XCrsip  rsip  vss  cap_cmim w=8.6u l=8.6u                   $ multiplier port load, 110 fF
XCrsin  rsin  vss  cap_cmim w=8.6u l=8.6u                   $ same as XCrsip
XCrsop  rsop  vss  cap_cmim w=8.6u l=8.6u                   $ same as XCrsip
XCrson  rson  vss  cap_cmim w=8.6u l=8.6u                   $ same as XCrsip

* wire estimates
Cw_vt   vtune vss 30f
Cw_mi   mi   vss  15f
Cw_mo   mo   vss  15f
Cw_si   si   vss  15f
Cw_so   so   vss  15f

.ends section_pair
