==========================
hueco-bias design failures
==========================

Each failure met while the circuits were designed is listed with its symptom,
its cause and its fix. Figures come from schematic runs at the typical corner
unless another corner is named.

1 Section and top level
=======================

1.1 Operating point falls back to a transient
---------------------------------------------

:Symptom: Every AC bench logged "singular matrix" at one plate of the quiet-side
          divider in ``ref_input``, then gmin and source stepping failed and
          the operating point came from a transient, four times slower.
:Cause:   The quiet side's coupling capacitor had one plate on a node held only
          by a 0.5 fF wire estimate, so the node had no DC path.
:Fix:     That capacitor now runs from the gate to vss, which gives the quiet
          gate the same capacitance to ground as the driven one.

1.2 Slow acquisition from the low rail at 20 MHz
------------------------------------------------

:Symptom: From vstart 0 at 20 MHz, vctrl crept at 17 mV/us and had not locked
          after 50 us. From the high rail it locked in 30 us.
:Cause:   With a 1.5 uA floor the master's 90-degree frequency at the rail was
          about 4 MHz. Its input node then had tens of kilohms, so parasitic
          poles added about 70 degrees of lag at 20 MHz, and the detector saw
          a small output of the wrong size, not a strong one.
:Fix:     Floor raised to 5 uA and the integrator capacitor cut from 20 pF to
          10 pF. Lock from either rail is now 15 to 21 us at typ.

1.3 Supply power 5.2 mW at 20 MHz
---------------------------------

:Symptom: Power 4.65 to 5.16 mW locked at 20 MHz, against 4 mW.
:Cause:   The tap dummies' copy devices each carried Itune only to load the
          node with their gates, and each ``ref_input`` tail copied 2 Itune.
:Fix:     The dummy copies sit with drain and source at vdd (full-channel gate
          charge at 16 um matches the saturated 24 um copy), the ``ref_input``
          tail copies Itune with its pair doubled in width, and the converter's
          bias branches run at 2.5 uA. Power is 3.64 mW.

1.4 Master and slave 0.4 degrees apart
--------------------------------------

:Symptom: At the same vtune the master sat 0.42 degrees off the slave at
          20 MHz (0.7 % of tracking error) and 0.5 degrees the other way at
          5 MHz.
:Cause:   The master's tap drained into a tap dummy, whose node swings, while
          the slave's tap drains into the low-impedance sig_out. The tap swing
          reached the section, first through the tap copy's gate-drain
          capacitance, then, with a cascode added, through the cascode gates
          on V2 and on the shared NMOS cascode bias vcn.
:Fix:     Both tap devices are cascoded, with their gates on a bias of their
          own (vcp, decoupled by 1 pF) that nothing else uses. The master's tap
          drains into a diode near 1 V. The two sections now agree within 0.06
          degrees at 20 MHz and 0.003 degrees at 5 MHz.

1.5 Start-up held for 15 us by the integrator bias
--------------------------------------------------

:Symptom: After a supply ramp vctrl stayed near 0.2 V for 15 us before the
          loop began to acquire.
:Cause:   The integrator's PMOS cascodes had 10000 um2 of gate on a bias
          node fed with about 1.5 uA, so that node took 15 us to settle.
:Fix:     Cascodes cut to 200 um by 4 um. The bias settles in 2 us and
          start-up at typ locks 13 to 20 us after the supply reaches 90 %.

1.6 Slow_hot at 20 MHz near the top of band 2
---------------------------------------------

:Symptom: At slow_hot and 20 MHz the loop settled with a time constant of
          10 to 15 us and had not locked after 50 us.
:Cause:   The converter's slope falls near the headroom clamp, and 20 MHz sat
          at 88 % of the top of band 2 at 3.0 V.
:Fix:     Band capacitors cut by 16 %, so 20 MHz sits at 74 % of the top.
          This was not enough, because the detector slope also falls 3.5 times
          from -20 to 105 C: the crossover there is 13 kHz. The rows that
          depend on it stay open (``signoff/pending``).

1.7 Input stage as two core halves
----------------------------------

:Symptom: Dynamic range fell from 44 to 28 dB when ``ref_input`` was made of
          the two square-law halves of a core with no tail.
:Cause:   With the pad on one gate only, the square terms of the two halves do
          not cancel, so the second harmonic grows with the signal.
:Fix:     Returned to the tailed NMOS pair. A linear input stage for dynamic
          range is still open.

2 Detector and loop filter
==========================

2.1 Integrator transconductance 36 % low
----------------------------------------

:Symptom: Unity-gain frequency 58 kHz against 100 kHz in the first integrator.
:Cause:   The folding resistors are not current sources, so the signal current
          divided between them and the cascodes.
:Fix:     Pair transconductance raised to about 24 uS and the tail to 8 uA,
          which keeps the linear range of 0.2 V.

2.2 Integrator offset 0.5 mV and gain 42 dB near the top rail
-------------------------------------------------------------

:Symptom: Systematic offset 0.5 mV, and DC gain 42 to 53 dB with the output at
          vdd - 0.4 V.
:Cause:   The bottom mirror sat in triode under a tight cascode bias, and the
          NMOS cascode saw 2.7 V, where impact ionization lowered its output
          resistance.
:Fix:     Long, wide bottom mirror in weak inversion with a new cascode bias,
          and two devices gated from the PMOS cascode bias to take the high
          voltage. Offset 0.08 mV, gain 59 to 66 dB at the top.

2.3 Follower margin at 5 pF
---------------------------

:Symptom: Phase margin 64.5 degrees at fast_cold with 5 pF on the output.
:Cause:   Too small a zero resistor in series with the Miller capacitor.
:Fix:     5.2 kOhm in place of 3.3 kOhm gives 73.7 degrees.

2.4 Detector slope 0.12 V/rad
-----------------------------

:Symptom: Km 0.12 V/rad in the first multiplier, and tail currents 17 to 26 %
          above their design values.
:Cause:   Ports too far below switching, and channel-length modulation in the
          turnaround mirrors.
:Fix:     Preamp swing and quad overdrive raised together (ports at about half
          of full switching), tail widths resized. Km is 0.23 V/rad at 20 MHz.

2.5 Loop phase margin 42 degrees at slow_cold
---------------------------------------------

:Symptom: Phase margin 42 degrees at slow_cold and 5 MHz, with the loop phase
          at -138 degrees at a 128 kHz crossover.
:Cause:   The integrator's input pair (240 um by 15 um, about 11 pF of gate)
          and the 1.54 pF ripple capacitor put the ripple pole near 120 kHz,
          not 700 kHz, and the 3600 um2 mirror added a pole near 500 kHz.
:Fix:     Input pair 120 um by 10 um, mirror 180 um by 5 um, ripple
          capacitor 1 pF. The margin is 61.2 degrees at the same point. The
          integrator's offset rises to about 0.5 mV sigma by hand estimate.

