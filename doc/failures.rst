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


3 Sections, revision 3
======================

The figures of this section come from ``signoff sim`` design runs of the
``pair`` and ``flat`` benches on the schematic, nominal unless samples are
named.

3.1 Pair error of 1.41 % from the prefilter on V2
-------------------------------------------------

:Symptom: The pair bench gave +1.41 % nominal at typ and 20 MHz once the
          prefilter was connected, against 0.04 % without it.
:Cause:   The prefilter's M2 gates sat on the master's own V2 and carried the
          reference into it through their gate-source capacitance. The 1 pF
          decoupling capacitor is soft at 20 MHz, so only the master moved.
:Fix:     The converter makes quarter-current copies of V2 and of the
          quiescent level (``v2c`` and ``mid``) for the prefilter, ref_input
          and the preamps. The nominal pair error is 0.044 %.

3.2 Operating point lost in band 3
----------------------------------

:Symptom: In band 3, and in one typ mismatch sample, gmin and source stepping
          failed and ngspice fell back to a transient operating point. That
          fallback does not hold vctrl, so the trim search ran to the rail and
          printed a false 6.5 % pair error.
:Cause:   The bottom plates of the switched-off band capacitors are held only
          by junctions. A keeper tried first had a floating body, since the
          bank has no vss port.
:Fix:     ``rshunt=1e12`` in the sign-off options for every bench, and the
          keeper removed.

3.3 f90 falls near the band top
-------------------------------

:Symptom: At slow_hot the master's 90-degree frequency fell from 14.3 to
          13.1 MHz as vtune rose toward the top of its band.
:Cause:   The 2.5 um core mirrors left saturation under the fixed 1.2 V
          cascode bias vcn.
:Fix:     vcn comes from an Itune/4 copy into a 1.5/8 diode, so it follows the
          mirrors' overdrive.

3.4 Gain 1.2 dB high toward fref
--------------------------------

:Symptom: Slave gain rose 1.2 dB toward 20 MHz with the lp-node copies at
          48/2, and the band-3 top fell to 14.3 MHz at slow_hot.
:Cause:   About 1.1 pF more gate on lp, and M2b at 48/2 coupled lp into V2
          and loaded ndb.
:Fix:     The lp-node devices stay at 24/1, and the added area went to the
          direct and feed copies (30/1.25) and the mirrors (7.5/2.5).

3.5 Kp falls well below the band top (open)
-------------------------------------------

:Symptom: At slow_hot in band 3, Kp is 66 % of 1/(vtune - Vtc) at the 20 MHz
          point and 32 % at 95 % of the top.
:Cause:   At the 20 MHz point the converter's Mc enters triode as v2n falls
          below its overdrive. Near the top two more causes join it. The
          core's f90 grows only as Itune to the power 0.42, not 0.5, as v2n
          nears M2's saturation limit, and the 2/1 clamp already takes 12 to
          16 uA at v2n of 0.75 to 0.8 V.
:Tried:   Mc at 48/8 um (Kc four times larger) with the integrator at 14 pF,
          in a design run on the section pair alone and on the whole
          circuit. Kp at the slow_hot 20 MHz point rose from 71 to 86 % of
          the ideal (0.56 to 1.28 /V), and the loop crossover came to 66 to
          182 kHz over the corners with margins of 65 to 79 degrees. The
          pair's sigma stayed at 0.89 % (fast_cold 5 MHz) and 0.36 %
          (slow_hot 20 MHz), and the follower's margin at 78 to 87 degrees.
          It was not adopted. Kp at 95 % of the top was still 55 to 70 %.
          Near the high rail Mc outruns the clamp, v2n falls to 0.2 to
          0.3 V and f90 in band 0 sags by 2.3 to 2.7 % below its peak, so
          f90 no longer rises with vtune up to the rail. The section pair's
          supply at the rail grew from 3.5 to 4.8 mA at typ. Lock from the
          low rail at slow_hot and 20 MHz took 30.8 us, because the
          master waits at its floor while vctrl creeps up to Vtc. A wider
          clamp (40/1) and a clamp gated by vcn both took current too early.
:Fix:     None yet for Kp near the band top, and the crossover at slow_hot
          stays at 41 to 43 kHz. A clamp whose level follows Itune is the
          open item. The slow climb from the low rail was a different cause,
          mended in note 6.12.

3.6 Mismatch draws shift with the netlist
-----------------------------------------

:Symptom: Sample-by-sample comparisons between two versions of the sections
          disagreed although the changed device carried no signal.
:Cause:   The kit draws each device's mismatch in netlist order, so adding or
          removing one device moves every later draw.
:Fix:     Versions are compared by the sigma of their samples and by their
          contribution tables, never sample by sample. Even the sigma of five
          samples moves with the draws. Four devices that carry picoamperes
          at lock, placed inside the converter, took the pair's sigma at
          fast_cold and 5 MHz from 0.89 to 1.24 %, and the same devices
          placed last in the top level left every sample within 0.001
          percentage points. New devices that do not belong to a section are
          therefore placed last.

3.7 Master and slave floors from separate chains
------------------------------------------------

:Symptom: The contribution tables at fast_cold and 5 MHz put the converter's
          term at 0.37 %, above its 0.2 % line, mostly in the floor devices
          XMPf, XMNfl and XMPi. A table of the bias block, which the earlier
          tables had left out, added 0.35 % from the two 10 uA copies XM8 and
          XM9 that feed the two converters' references.
:Cause:   Each converter made its 17.5 uA floor from its own reference
          through four devices, so the two floors differed by the sum of
          their mismatches. At fast_cold and 5 MHz the floor is a large part
          of Itune.
:Fix:     Both converters' floor devices XMNf share one gate line, set by a
          single XMPf and XMNfl in section_pair from the master's reference,
          with 1 pF on it. The floors now differ only by the two XMNf. The
          converter's term fell to 0.19 %, and the pair's table total from
          about 0.98 to 0.85 % at fast_cold and 5 MHz. Five samples of the
          pair bench gave 0.86 % sigma there, against 0.89 % before. The
          pair tables now take in the bias block.

4 Detector, revision 3
======================

The figures of this section come from the ``multiplier`` bench (the whole
detector with the integrator's input as load) and the ``integrator`` bench,
schematic.

4.1 Zero sigma 4.7 % with a linear lower pair
---------------------------------------------

:Symptom: Detector zero sigma 4.7 % at typ and 20 MHz, each quad device
          0.55 % per mV.
:Cause:   With a degenerated, linear lower pair the quad's offset is scaled by
          the tail current over the signal current.
:Fix:     Both pairs of both cells switch hard, so the slope is (4/pi) I R.
          The Vt-only table gives 0.26 % sigma at fast_cold and 5 MHz.

4.2 Preamp pole at 30 MHz
-------------------------

:Symptom: The preamp pole was at 30 MHz with 215 fF on each port.
:Cause:   The bias resistors of the AC coupling add their own capacitance at
          the gate end, on top of the quad gates.
:Fix:     The quads are DC-coupled to the preamp outputs. Only the lower
          pairs are AC-coupled (2 pF and 340 kOhm, corner 230 kHz). The pole
          is now 40 MHz, still short of 100 MHz, because a 100 MHz pole at a
          gain of 6 needs about 2.5 times the preamp current.

4.3 False zero at 40 MHz
------------------------

:Symptom: A zero of 0.54 % at slow_hot and 40 MHz.
:Cause:   The bench settled for 2 us against a 0.7 us coupling time constant.
:Fix:     5 us of settling (0.047 %).

4.4 Section node loaded by the preamp
-------------------------------------

:Symptom: A 40/1 preamp pair put 120 fF on the section node.
:Fix:     A 20/0.5 pair gives 47 fF with the same gain and a higher pole.

5 Input path, revision 3
========================

The figures of this section come from the ``refpath`` and ``dr`` benches,
schematic, nominal.

5.1 Operating points of a minute
--------------------------------

:Symptom: Every operating point after a ``reset`` failed gmin and source
          stepping and fell back to a transient operating point of about
          56 s.
:Fix:     ``rshunt=1e12`` brings it to about 7 s (see 3.2). The trim
          searches of the loop and loopgain benches also use a secant search
          on the master's 90-degree frequency, which needs about half the
          operating points of a bisection.

5.2 DC current into mi from one wide copy
-----------------------------------------

:Symptom: 2.3 uA of DC into mi, and 2.05 uA into si from ``sig_input``.
:Cause:   One 120/1 copy against a 24/1 diode missed its ratio by 2 %.
:Fix:     Every ratioed copy is drawn from unit devices: 0.02 uA into mi and
          0.19 uA into si.

5.3 False 1 % THD at 20 to 30 mV
--------------------------------

:Symptom: The THD search landed at 20 to 30 mV at so.
:Cause:   A linear detrend over two periods removed part of the fundamental,
          and a 2 ns step over a two-period window gave a THD that did not
          rise with amplitude.
:Fix:     No detrend, three periods and a 1 ns maximum step.

5.4 Reference noise at so through the open loop
-----------------------------------------------

:Symptom: The 200 kOhm divider resistors of ref_input gave 152 uV each at so.
:Cause:   With vctrl on the 1 GH choke, the linearized multiplier has no
          reference tone, so noise at mi passed to vtune at baseband.
:Fix:     vctrl is held hard during ``.noise``. The integrator's own noise is
          therefore not in the figure.

5.5 sig_input distortion at 50 mV
---------------------------------

:Symptom: 1 % THD at 50 mV at so when the sections' Itune rose to 88 uA.
:Cause:   The pair's tails and mirror ran out of headroom.
:Fix:     Tails sized for 0.4 V at 88 uA, gate common mode at 0.65 vdd and a
          mirror at the core's density.

5.6 ngspice per-device noise totals
-----------------------------------

:Symptom: The ``onoise_total`` entry of single PSP and r3_cmc devices was up
          to ten times the circuit total.
:Fix:     Each device's noise sources are summed in quadrature instead, which
          gives the circuit total exactly.

5.7 Dynamic range 57.4 to 58.5 dB (open)
----------------------------------------

:Symptom: ``dr_db`` of 57.4 to 57.9 dB at 20 MHz at typ, fast_cold and
          slow_cold, and 58.5 dB at fast_cold and 12.5 MHz.
:Cause:   The slave section alone gives 79 to 94 uV at so from 100 kHz to
          20 MHz, above the 70 uV target, and ``sig_input`` adds 59 to 66 uV,
          mostly from its PMOS mirror, its degeneration and its tails. The
          five largest contributors at fast_cold and 20 MHz are the slave's
          XMP3a (31.7 uV), XM1b (30.8 uV), XMN3a (25.0 uV), XMNdb (24.9 uV) and
          the input's XMPm (21.1 uV).
:Fix:     None yet. A quieter section (larger C at the same overdrive, so more
          current) or a class-AB input stage would be needed.

6 Whole loop, revision 3
========================

The figures of this section come from ``signoff sim`` runs of the ``loop``
and ``loopgain`` benches on the schematic, nominal, at 20 MHz.

6.1 No lock from the low rail
-----------------------------

:Symptom: At typ from vstart 0, vctrl crept up at about 5 mV/us and reached
          only 0.26 V after 45 us.
:Cause:   The prefilter's poles follow the master, so with the master at its
          floor (about 5 MHz in band 3) mi fell to about 9 mV. The multiplier
          then works as a linear multiplier, its output falls as the square of
          the amplitude, and the integrator (20 pF at that time) slewed
          slowly on it.
:Fix:     The converter's floor was raised from 5 to 17.5 uA, which puts the
          master near a quarter of its band top at the rail, and the
          integrator capacitor went back to 10 pF. Lock from vstart 0 at typ
          takes 10.4 us. At slow_hot and 20 MHz the loop still does not lock
          from vstart 0 within 45 us (listed).

6.2 Tracking offset against the reference amplitude
---------------------------------------------------

:Symptom: With the master trimmed and the loop closed, tracking at 20 MHz
          depended on the reference amplitude in opposite ways at two
          corners. At typ, with the pad divided by five, it was +0.79 % with
          0.2 V at the pad and -0.11 % with 0.1 V. At slow_hot it was +1.05 % with 0.4 V, +2.68 % with
          0.2 V and +4.75 % with 0.1 V, all with the pad divided by ten.
          At typ and 5 MHz, with the pad divided by five, it was +1.21 % with
          0.2 V and +1.79 % with 0.1 V (note 6.9 takes that point apart).
:Cause:   At typ the error grows with amplitude, so it comes from the
          reference path's own 3rd harmonic at mi (-46 to -53 dBc at 20 MHz
          with mi near 80 mV), which the hard-switched detector turns into a
          phase error. At slow_hot it falls with amplitude like an offset
          referred through Km. The offset was found in the ``loopgain`` bench
          as about 75 mV at the multiplier's output with the master at
          90 degrees, but its source was not found.
:Fix:     The pad divider stays at one fifth (mi near 80 mV), which gives the
          smaller of the two worst cases (about +0.8 % at typ and +1.05 % at
          slow_hot, nominal). The slow_hot offset is open.

6.3 Loop gain by AC around a zero-signal point
----------------------------------------------

:Symptom: The ``loopgain`` bench reported a crossover of 15 to 42 MHz and a
          phase margin of -720 degrees.
:Cause:   The quads are now DC-coupled to the preamps. At the operating point
          of the AC analysis, which carries no reference, the multiplier
          shows a small-signal gain from vtune back to its output and a
          response at its output that rises by 85 dB from 1 kHz to 670 kHz.
          Neither exists with the ports switching.
:Fix:     The bench keeps the detector slope from two transients and the
          integrator and V2 shapes from AC, and takes the ripple filter as the
          single 700 kHz pole of the multiplier's drawn loads, ripple
          capacitor and the integrator's input. It gives 107 kHz and
          73.7 degrees at typ and 26.7 kHz and 85.8 degrees at slow_hot. A
          step of fref in the locked loop (``make step``) is the check on it.
          At typ and 20 MHz a 1 % step moved vctrl by 9.9 mV with a 10 to
          90 % rise of 2.3 us and an overshoot of 2.2 % (one-period average,
          3.0 % from the loop measurement with the ripple). A loop of one
          integrator and one pole with the bench's 107 kHz and 73.7 degrees
          would rise in 3.3 us and overshoot by about 0.1 %, so the real loop
          is about 1.4 times faster and a few degrees less damped than the
          bench says (an overshoot of 2 to 3 % fits about 66 degrees). The
          bench is kept, and its margin is read with that allowance. On
          commit f9bc025 the same step gave 10.2 mV, 2.1 us and 0.26 %
          (0.97 % with the ripple) against 112 kHz and 73.0 degrees. The
          preamp change of note 6.9 and the trim fix of note 6.10 both came
          between the two runs, and the runs do not tell their shares apart.

6.4 Transients four times slower
--------------------------------

:Symptom: A 20 us loop run at typ and 20 MHz took about 80 s on the first
          circuit and 250 to 330 s on revision 3.
:Cause:   The netlist grew from 199 to 291 MOS devices, device evaluation
          takes about 80 % of the time, and the hard-switched quads add
          rejected time points (a third of all points). A relative tolerance
          of 1e-3 halved the time but moved tracking by 0.5 percentage
          points, and 3e-4 by 0.22.
:Fix:     The tolerance stays at 1e-4. The trim searches of the ``loop`` and
          ``loopgain`` benches use a secant on the master's 90-degree
          frequency, with seven operating points in place of fourteen to
          sixteen.

6.5 Planted band fault invisible at 20 MHz
------------------------------------------

:Symptom: The planted fault that swapped the slave's band1 and band0 pins
          no longer changed any figure of ``function_typ``.
:Cause:   With four binary bands, 20 MHz is band 3 (code 11), which reads
          the same with the pins swapped.
:Fix:     The slave's tap dummy wired to si in place of so was tried next.
          ``function_typ`` caught it (-72.8 %), but its one 45 us run took
          over 15 minutes, which brought the CI run near its time limit. The
          planted fault is now one quad device of the multiplier with its
          drain on the wrong output, which ``detector_zero`` catches at every
          corner (47.8 to 63.0 % against 0.3 %, ``signoff sim`` of the
          ``multiplier`` bench on a patched copy) in about three minutes.

6.6 Supply power 5.4 mW (open)
------------------------------

:Symptom: 5.40 mW at typ, 20 MHz, locked, against 4 mW (3.05 mW on the
          first circuit).
:Cause:   The section pair draws about 3.0 mW at Itune 32 uA (band 3, 20 MHz
          near the top of its band at slow_hot, larger mirrors and
          converter), ``sig_input`` about 1.1 mW, the preamps and their
          slave replicas about 0.65 mW and the reference path 0.45 mW.
:Fix:     None yet. The input stage's level shift (about 100 uA) and the
          replica preamps are the first places to look.

6.7 Two pair samples equal to six digits
----------------------------------------

:Symptom: In the clean-clone run on commit 47de8b9 the ``pair`` bench gave
          samples 3 and 5 the same ``pair_err_pct`` to six digits at
          slow_hot 20 MHz (0.014001 %) and at slow_cold 5 MHz (0.619918 %),
          although their trim points differed (1.8906 and 1.8799 V).
:Cause:   The bench carried the master's and slave's phases from one
          analysis to the next as strings, which keep six digits, so the
          error was resolved to about 0.001 %. Rerun with full precision,
          the two samples at slow_hot give 0.01417 and 0.01439 %, so they
          really are close, and the strings made them equal.
:Fix:     The phases are now carried as their offset from -90 degrees in
          mrad, which resolves the error to about 1e-7 %.

6.8 Step check started from the rail
------------------------------------

:Symptom: The first ``make step`` run was named ``vstart_0`` and ran 45 us
          from the low rail, with the step falling inside the acquisition.
:Cause:   ``signoff sim`` takes each row's point that uses the bench and
          overrides only the parameters given with ``--at``, so the row
          ``lock_time`` supplied vstart 0.
:Fix:     The ``step`` and ``crossings`` targets give every parameter that a
          row could supply (vstart -1 for the trim start, h3 and h5 at zero),
          and benches without fref get no ``--at``.

6.9 Reference ripple read as slave error at 5 MHz
-------------------------------------------------

:Symptom: At typ and 5 MHz, nominal, the ``loop`` bench read +1.21 %,
          while the ``pair`` bench gives +0.05 % there and the master in the
          same run sat at +0.16 % (its own mo against mi). With sig_in
          shifted by 90 and 180 degrees against the reference the slave read
          +0.23 and -0.11 %, and the master did not move. With the sections
          held at the pair bench's trim point and driven by both tones, the
          transient gave -0.23 % for the master at 80 mV, -0.12 % at 40 mV,
          and +0.05 % for the slave at 29 mV, so the different amplitudes of
          mi and si account for about 0.3 % of the offset.
:Cause:   In lock vctrl carries 0.32 mV at fref and 0.54 mV at 2 fref.
          Through both converters this moves the sections' quiescent levels
          at fref, so so carries about 0.2 mV at fref, locked to the
          reference, against 29 mV of signal, and the tracking figure reads it
          as phase. Over the three phases the error fits
          0.55 % + 0.73 % cos(phase + 26 degrees), so the bench's in-phase
          case is within 0.07 % of the worst. The source of the fref content
          at the multiplier's output was not traced. The first suspect is the
          quads' duty cycle, since the preamps see mi and mo 14 and 10.5 mV
          below midm in DC against 80 mV of signal.
:Fix:     In a scratch copy of the ``loop`` deck, ideal sources of -14 and
          -10.5 mV between midm and the two preamps' references took vctrl's
          fref content from 0.32 to 0.008 mV and the slave's error from
          +1.21 to +0.38 %, which confirmed the cause. Each preamp now takes
          its reference from its own input through a low-pass, which removes
          the DC offset at every corner and with every mismatch draw of the
          replica. The slave's replica preamps carry the same filter, so si
          and so keep the same loads as mi and mo, and the filter's lead at
          fref is the same in both ports. A first filter of 1 MOhm and 1 pF
          put about 90 fF of the rppd's end capacitance on each section
          node. It lowered f90 by about 2.5 % at a given vtune, which moved
          the slow_hot 20 MHz lock further up the band's knee, so lock from
          the low rail took 37.4 us and the rail run read -6.5 %. The filter
          is now 200 kOhm and 2 pF (400 kHz, about 18 fF at the node). With
          it the ``loop`` bench gives +0.28 % at typ and 5 MHz and +0.31 % at
          typ and 20 MHz (was +1.21 and +0.79 %), and lock from the low rail
          at slow_hot and 20 MHz takes 34.5 us with -1.71 % at 36 us (was
          34.9 us and -1.94 %), all nominal. ``detector_zero`` reads 0.042
          and 0.033 % at typ (was 0.021 and 0.034 %). The bench keeps sig_in in phase
          with the reference. Runs: scratch copies of the ``loop`` deck at
          typ and 5 MHz with mi, mo, midm, mids and the preamp outputs
          saved, a scratch copy of the ``pair`` deck with a
          transient at its trim point, and ``signoff sim`` of ``loop``,
          ``multiplier`` and ``pair`` at typ with the new preamp.

6.10 Trim start 0.2 V off lock
------------------------------

:Symptom: The ``loopgain`` bench gave 26.7 kHz at slow_hot and 20 MHz with
          vlock at 2.083 V, where the master's 90-degree point is at
          1.883 V. In the clean-clone run on commit 47de8b9, 18 of the 48
          locked-state ``loop`` runs (11 of the 12 at fast_cold, and 7 at
          slow_hot) started 0.17 to 0.20 V from their lock.
:Cause:   Once the secant search had converged, its last two points were
          equal, and the search took its step of +0.2 V meant for a flat
          start. The seventh point was then reported or used.
:Fix:     The search keeps its point once f90 is within 1e-4 of fref, in
          both benches. At the true lock the ``loopgain`` bench gives
          41.4 kHz and 83.4 degrees at slow_hot and 20 MHz, and 143.5 kHz
          and 69.4 degrees at fast_cold and 20 MHz (design runs of scratch
          copies with the fix).

6.11 Loop margin of -175 degrees after the preamp change
--------------------------------------------------------

:Symptom: In the clean-clone run on commit 7dae7a3 the ``loopgain`` bench
          gave crossovers of 180 to 420 kHz with margins near -170 degrees at
          typ, slow_cold 20 MHz and fast_cold, while the loop's own step and
          lock runs stayed well damped. The V2 path's shape showed +7 dB and
          -221 degrees at 300 kHz, against -0.007 dB and -3 degrees before.
:Cause:   The reference source kept its AC drive of 0.2 V, meant for the
          trim search, in the bench's final AC analysis. With the preamps'
          references now taken from their own inputs through 400 kHz
          low-passes, that drive reached the detector's small-signal path
          and v2m below 1 MHz, and both corrupted the measured shapes.
:Fix:     The AC drive is set to zero before the final analysis. At typ and
          20 MHz the bench then gives 112 kHz and 73.0 degrees on the present
          circuit, and 107 kHz and 73.7 degrees on the circuit of commit
          47de8b9, as before.

6.12 Slow climb from the low rail at slow_hot
---------------------------------------------

:Symptom: From the low rail at slow_hot and 20 MHz, vctrl climbed at about
          34 mV/us and the loop locked in 34.5 us, against 9.8 us at typ.
:Cause:   Below Vtc the prefilter's poles follow the master down to its
          floor, whose 90-degree frequency is 3.2 MHz at slow_hot and 7.3 MHz
          at typ. mi fell to 12.4 mV (21.9 mV at typ), the multiplier ports
          to 76 mV, and the quads no longer switched, so their averaged
          output fell as the square of the amplitude (-71 mV against
          -253 mV). The master's phase (-163 degrees), the preamp gain and
          the integrator's gm were not the limit. A higher floor was not an
          option, since its 90-degree frequency is already 3.3 MHz at
          fast_cold against the 5 MHz lock point.
:Fix:     The ``acquisition`` block pulls 3.8 uA from the master converter's
          V2 copy, which feeds the prefilter alone, while Mc is off. A copy
          of Mc at a sixteenth of its width takes its 0.35 uA reference over
          once Mc carries about 6 uA, and Mc carries 20 uA at the lowest lock
          point (fast_cold, 5 MHz), where the pull measured 2 pA. In design
          runs on the circuit before the change of note 3.7, lock from
          the low rail at slow_hot took 18.4 us at 20 MHz and 16.1 us at
          5 MHz (was 23.2 us). The locked state did not move: trim point
          within 0.1 mV, loopgain within 1 %, and the pair samples within
          0.001 percentage points. In the clean-clone run on commit cbd5b3d
          lock took at most 18.4 us at every point, from either rail.

7 Power, dynamic range and tap output, revision 4
=================================================

The figures of this section come from ``signoff sim`` design runs on the
schematic, nominal, and from scratch copies of their run folders where a note
says so. Commits are named where a figure belongs to an intermediate circuit.

7.1 Tap current 8 % low with 3.7 % THD
--------------------------------------

:Symptom: With the ``dr`` bench reading the tap current at sig_out against the
          current into si, the circuit of commit 5bdfeeb gave a gain 8.1 %
          low and 3.7 % THD at typ and 20 MHz.
:Cause:   The NMOS cascode of the tap copy had its gate on vcp (1.29 V), so
          the tap mirror XMN1a ran at 0.37 V against 0.69 to 0.76 V on the
          section's other copies.
:Fix:     Each converter makes two lines for the tap alone, vcp at the level
          of V2 and vct at the level of vcn, from copies at Itune/16. The tap
          copies then sit within 2 and 32 mV of the other copies. At typ and
          20 MHz the gain is 1.4 % low and the THD 0.76 %, most of it the
          input current's own. A scratch run with the slave's replica preamp
          taken off si gave 0.22 % low, so about 1.2 % of the current into si
          flows into that preamp's reference filter. The master's mi carries
          the same load, so the rows keep it.

7.2 Master 0.5 % ahead of the slave after the tap fix
-----------------------------------------------------

:Symptom: Tracking at typ and 20 MHz, nominal, from the trim point rose from
          +0.26 % to +0.74 % with the tap fix of note 7.1 (commit f14b800).
:Cause:   The master's tap drained into a 10 uA diode, while the mi current
          reaches about 50 uA peak. In a scratch copy of the loop run the
          master's tap swung from 0.20 to 1.22 V. With its NMOS cascode now
          at the level of vcn, that cascode and the tap mirror left
          saturation on the low half, and the master's ns1a swung from 0.18
          to 0.64 V against 0.59 to 0.62 V in the slave. The master's
          section saw the swing through the mirror's gate line.
:Fix:     The master's tap drains into a class-AB follower pair biased from a
          diode string at 2.5 uA, which holds tapm between 1.51 and 1.94 V.
          The master's ns1a then swings from 0.57 to 0.64 V, and tracking at
          the same point is -0.14 % (commit b9304d8).

7.3 Follower noise at so
------------------------

:Symptom: The follower gave 21.6 uV of the 107 uV at so at fast_cold and
          20 MHz.
:Cause:   Its output noise reaches the slave's converter through vtune.
:Fix:     The slave's vtune passes a 26 kOhm, 10 pF low-pass outside the
          loop. In scratch copies of the ``dr`` run, 13 kOhm with 5 pF left
          8.8 uV from the follower and 6.6 uV from the resistor, and 26 kOhm
          with 10 pF 4.8 uV from the resistor and less than 6 uV from the
          follower. The total fell from 107.2 to 105.1 uV. A larger
          resistor alone does not help, because the filter's own noise is
          set by kT/C.

7.4 Class-AB input stage with a squaring tail
---------------------------------------------

:Symptom: A class-AB ``sig_input`` reached 0.19 % THD at 2.5 Itune at
          100 kHz, but 2.7 % at 2.85 Itune at the 4 MHz tone of the ``dr``
          bench at 20 MHz. In the whole circuit the dynamic range fell to
          56.1 dB at typ, and at fast_cold the THD search found no amplitude
          above 0.3 V.
:Cause:   PMOS followers put sig_in and vss on a PMOS pair whose tail was
          the sum current of a small square-law current inverter fed with
          the pair's output difference. The tail reached the pair through
          three nodes, a few ns in all, and the two currents reached the
          output through different numbers of nodes. An instantaneous ideal
          tail still left 0.87 %. The one-unit diodes that fed the four
          output copies also raised the stage's noise to 104.5 uV at so.
:Fix:     Not adopted. The stage stays class A (note 7.7).

7.5 Class-AB input stage with its source driven at half the input
-----------------------------------------------------------------

:Symptom: A pseudo-differential pair with its common source held at exactly
          half the input gave 6 to 10 % HD2 in a scratch bench with ideal
          drives. At the best drive gain (0.39) it gave 0.96 % THD at
          2.6 Itune at fast_cold, at 100 kHz and 4 MHz alike.
:Cause:   The body effect moves Vt with the source, so the overdrives add to
          a constant only if the source less Vt follows half the input. The
          remaining HD2 and HD3 are static, from the pair's departure from
          square law near 0.5 V of overdrive. A PMOS pair with its gates at
          0 V leaves no room for its drain diodes, and its noise with real
          diodes and mirrors came to 49 to 75 uV at so for mirror ratios of
          1 to 4.
:Fix:     Not adopted.

7.6 Noise floor of the input stage's output copies
--------------------------------------------------

:Symptom: No input stage built from the present output devices meets 30 uV
          of noise at so.
:Cause:   The four PMOS and four NMOS copies into si, which must equal the
          prefilter's copies into mi, give 25.7 uV at so at typ and 23.8 uV
          at fast_cold on their own. Diodes of the same size that drive them
          one to one double that noise power (36.4 and 33.5 uV), and
          diodes at a quarter of the current multiply their share by 16.
          At 0.10 mA the copies and a one-to-one inverter leave almost
          nothing for the transconductor.
:Fix:     None. The input stage's targets of 30 uV and 0.10 mA cannot both
          be met with the copies that si and mi share.

7.7 Supply power 4.29 mW after the block budget
-----------------------------------------------

:Symptom: With every block but ``sig_input`` at its budget, power at typ and
          20 MHz was 4.285 mW (commit 1cdac72).
:Cause:   ``sig_input`` still drew 0.277 mA, against its budget of 0.10 mA,
          because its class-AB versions failed (notes 7.4 and 7.5).
:Fix:     The class-A stage was cut instead. Its pad-side divider runs at
          22 uA and its quiet side at 8 uA (was 66 and 33 uA), its bias
          copies at Itune/8, and the bench-current copies to the converters
          and the follower at 5 uA with their diodes halved, so every mirror
          keeps its current. Power is 3.93 mW. The cost is the dividers'
          noise: at fast_cold and 20 MHz the noise at so rose from 108.1 to
          113.1 uV and the dynamic range fell from 55.6 to 54.6 dB. The
          ``.noise`` of that run (circuit of commit 547a6d0) gives 68.6 uV
          at so from ``sig_input``: XRua 32.0, XRia 23.5, the PMOS mirror
          XMPm and XMPd 21.4 and 21.1, XRdeg 19.8, the tails 11.8 and 11.2,
          the pair 10.9 and 10.7, the quiet divider 9.1 and each inverter
          and output device 8.2 to 8.8 uV. The slave section gives 78.2,
          its converter 32.4 and its tap dummy 26.1 uV.

7.8 mi 10 % low after the ref_input cut
---------------------------------------

:Symptom: mi measured 121 mV peak to peak against 134 mV once the
          ``ref_input`` tail copied Itune/8.
:Cause:   A 1 um mirror diode into an 8 um copy came out low from the narrow
          width.
:Fix:     Both devices are built from 2 um units, which gives 127 mV. The
          rest comes from the replica at L = 2.83 um, whose copies carry
          about 5 % less current than the L = 2 um replica did.

7.9 Detector slope 9 % low at 40 MHz
------------------------------------

:Symptom: With the preamps at half their current and twice their load, Km at
          typ and 40 MHz fell from 0.881 to 0.803 V/rad.
:Cause:   The preamp pole fell from about 57 to 24 MHz, so the port swing at
          40 MHz fell from 417 to 288 mV and the quads no longer switched
          fully.
:Fix:     The multiplier's tails carry 11.5 uA. Km is now at least its old
          value at 5, 20 and 40 MHz at typ and fast_cold, and about 15 %
          higher at 5 and 20 MHz.

7.10 Follower margin 71 degrees at a smaller output stage
---------------------------------------------------------

:Symptom: With its output stage at 20 uA, the follower's margin fell to
          71 degrees at fast_cold.
:Cause:   gm of the output stage fell, so the zero of Rz moved up.
:Fix:     Rz is 8 kOhm. The margin is 91 to 102 degrees at the four corners
          with an 18 uA output stage.

7.11 Shorter loop runs moved the 5 MHz figures
----------------------------------------------

:Symptom: Rail runs at 5 MHz cut to 30 us moved tracking at slow_hot by up to
          0.85 percentage points, and the delay ripple read 0.057 % against
          0.036 %.
:Cause:   The tracking window (17 to 21 us) came right after a lock of 16 to
          18 us, and at slow_hot the loop still settles with a time constant
          near 3.3 us, not the 1.6 us seen at typ.
:Fix:     Runs from the trim stop at 11 us with the tracking window kept at 7
          to 11 us, rail runs without the probe at 34 us, rail runs with the
          probe at 41 us with the ripple read over 4 us, and start-up runs at
          34 us. Every figure then reproduces the 20 and 45 us runs within
          its resolution (0.004 percentage points of tracking, 0.07 us of
          lock). The probe tone is now only in the rail runs at 5 MHz.

7.12 Pair error of 1.3 % sigma at slow_cold from the headroom clamp
-------------------------------------------------------------------

:Symptom: In the clean-clone run on commit 547a6d0, ``pair_mismatch`` gave
          1.26 and 1.34 % sigma at slow_cold (5 and 20 MHz), against 0.59 to
          0.75 % at the other corners. The same samples led in both bands
          (sample 2 at +2.30 and +2.46 %), and the tracking samples there
          reached +2.71 %.
:Cause:   A contribution table of the ``pair`` bench at slow_cold and 20 MHz
          put the converters first (0.64 % each) and the bias block third
          (0.33 %). The clamp follower XMcl, cut to 1/1 um for the replica
          at half current, conducts at that lock point, so its 7 mV sigma of
          Vt reached V2. Its replica XMRr1, XMRr2 and XMPr and the 5 uA
          reference copies XM8 and XM9 followed. The section pair itself gave
          0.45 % each side.
:Fix:     The clamp, its replica and the reference copies and diodes keep
          their W/L at four to sixteen times their area. The lock point at
          slow_cold and 20 MHz moved from 1.415 to 1.347 V, so the clamp is
          now off there, and the pair's sigma over the five samples fell to
          0.31 %. The crossover at slow_hot and 20 MHz rose to 62 kHz, and
          lock from the rails there takes 15.5 and 13.0 us. The master's tap
          load was moved from 1.7 to 1.2 V in the same round, since at
          slow_cold its PMOS cascode had only 0.3 V, but no run took that
          change apart from the clamp's.

7.13 Tap THD 1.04 % at slow_hot
-------------------------------

:Symptom: ``tap_thd`` read 1.04 % at slow_hot and 20 MHz in the same run.
:Cause:   The current into si already carried 1.02 % THD there, so the tap
          added only about 0.03 %. At slow_hot the section's own distortion
          partly cancels the input's at so, so the 1 % point of so lay where
          the input stage alone was at 1 %.
:Fix:     The input pair's degeneration went from 5.8 to 11.6 kOhm (gm Rdeg
          8.8). At 20 MHz the input current's THD at the ``dr`` amplitude is
          0.77 to 0.97 % and the tap's 0.86 to 0.93 %. The larger resistor
          also lowers the stage's noise at so for a given output current, so
          the dynamic range at fast_cold and 20 MHz rose from 54.6 to
          56.2 dB, at the cost of a larger input (2.4 V peak at slow_hot).

7.14 Gain flatness 0.39 dB after the replica was halved
-------------------------------------------------------

:Symptom: In the clean-clone run on commit ac582fe, ``gain_flatness`` reached
          0.392 dB at slow_hot and 20 MHz (sample 5), against 0.31 dB in the
          run on commit cbd5b3d.
:Cause:   The V2 replica now carries Itune instead of 2 Itune, so its node
          has twice the impedance, and its 1 pF put the V2 pole near
          2.5 MHz instead of above 5 MHz (an estimate from the replica's
          gm, not a measured pole). In ``signoff sim`` runs of the
          ``flat`` bench at slow_hot and 20 MHz with five samples, the worst
          sample gave 0.392 dB with 1 pF, 0.443 dB with 2 pF and 0.312 dB
          with 0.5 pF. The preamps at their former current and load gave
          0.400 dB, so they were not the cause.
:Fix:     The replica's capacitor is 0.5 pF, which restores the V2 pole of
          the earlier design. The worst samples at 20 MHz are then 0.29 to
          0.32 dB at typ, slow_cold and fast_cold. The loop margin at
          fast_cold and 20 MHz moved from 66.9 to 67.5 degrees. The V2 node
          now filters the replica's noise less, and the dynamic range at
          fast_cold and 20 MHz fell from 56.2 to 55.5 dB (noise 108.4 to
          110.4 uV, and one step lower in the amplitude search).

8 Drawn core
============

The figures of this section come from ``signoff sim`` runs with the extracted
``section_core`` in place (typ, nominal) and from scratch copies of their run
folders, in which wiring capacitors of the extracted netlist were moved or
removed.

8.1 Slave phase 55 % off with both sections driven
--------------------------------------------------

:Symptom: The first drawn core passed DRC and LVS and gave a pair error of
          +0.05 % at 20 MHz, but the locked loop at typ read a tracking error
          of -55 % at 20 MHz and -1.5 % at 5 MHz. The ``pair`` bench with
          the reference and the signal driven at once, in place of one after
          the other, gave the same -55 %, against -0.06 % on the schematic.
:Cause:   The two sections were interleaved device by device, with the
          master's and the slave's channel tracks side by side, and the
          master's and the slave's capacitor columns side by side. The
          extracted netlist held 873 fF between master and slave nets, among
          them 114 fF between the two lp nodes, 47 fF between the two Cc
          bottom plates, 33 fF between mo and so and 12 fF between the two
          ndb nodes. Both sections run at fref, so every such capacitor
          injects the master's signal into the slave at the frequency where
          its phase is read. With every master-slave capacitor moved to vdd
          the error was -0.15 %. With one pair left in place and the rest
          moved, the lp pair gave -9.4 %, the Cc plates -3.3 %, the ndb pair
          -3.0 % and mo against so -1.6 %.
:Fix:     The master's halves are wired upwards into a channel of their own
          and the slave's halves downwards into another, each side joins
          its two rows at its own end of the cell, and grounded Metal2
          columns stand between the halves. The capacitor array has a vdd
          TopMetal1 and Metal5 strip in each gap between a master and a slave
          column, and the bottom-plate buses drop to Metal2 under a vdd cover
          where they pass the other side's columns. The extracted core holds
          0.32 fF between master and slave nets in all, and the locked loop
          reads +0.06 % at 20 MHz and -0.10 % at 5 MHz.

8.2 Tuning voltage 0.24 V higher on the drawn core
--------------------------------------------------

:Symptom: With the first drawn core the master's trim point at typ and
          20 MHz rose to 1.502 V, from 1.264 V on the schematic of the same
          circuit (``pair`` bench, commit 9c7cd08), and the locked loop drew
          5.41 mW, against 3.90 mW on the schematic of commit 416ad50.
:Cause:   The drawn wiring adds about 0.35 pF to each lp node. In band 3
          every band switch is open, so the bottom plates float, and their
          own wiring capacitance (about 0.4 pF together) acts in series with
          the bank on lp. Together that is about a third of the band-3 node.
          The capacitance on in, out and the mirror nodes nda and ndb added
          further lag. With every wiring capacitor removed from the extracted
          netlist the trim point was 1.18 V, with those on lp removed 1.42 V.
:Fix:     The band-3 capacitor is 3 units (1.02 pF) in place of 5. On the
          final core the trim point at typ and 20 MHz is 1.280 V and the
          locked loop draws 3.95 mW. Bands 2, 1 and 0 keep their units,
          because the wiring is a smaller part of their nodes and the plates
          of the closed switches are on vdd. With 4 units the trim point was
          1.350 V, with 3 units 1.247 V, both on a core whose rows were not
          yet isolated. The schematic of the core has no wiring, so its own
          trim point at typ and 20 MHz is now 1.027 V.

8.3 Slave 5.9 % from the master after the rows were isolated
------------------------------------------------------------

:Symptom: Once master and slave were isolated, the ``pair`` bench on the
          extracted core gave +5.85 % at typ and 20 MHz and +0.80 % at
          5 MHz, with every master and slave net within 0.7 fF of its twin.
:Cause:   The tap track lay beside out and nda in both channels (49 fF to
          out, 19.5 fF to nda, 6.3 fF to the dummy's nd). The cascode keeps
          the tap's load off the section, but not a capacitor around it. The
          master's tap drains into a follower pair and swings by a few
          hundred mV at fref, while the slave's sits on the 50 ohm summing
          node, so the coupling acted on the master alone. With the tap's
          capacitors removed from the extracted netlist the error was
          -0.06 %.
:Fix:     The tap is the outermost track of each channel, between shields,
          with grounded Metal1 over the tap branch's gates and a grounded
          Metal2 strap beside its drain straps. Every coupling of tap to a
          section node is under 0.3 fF, and the pair error is +0.04 % at
          20 MHz and -0.06 % at 5 MHz.

9 Band edges
============

The figures of this section come from ``signoff sim`` design runs with the
extracted ``section_core`` in place, nominal unless samples are named, and
from scratch copies of their run folders where a note says so.

9.1 Band bottoms above the band table at fast_cold
--------------------------------------------------

:Symptom: With the band chosen from the band table, the whole loop from the
          low rail at fast_cold read +7.54, +6.36 and +10.77 % at 13.1, 8.3
          and 5.3 MHz (row ``band_bottoms``, circuit of commit d0dd1d7), with
          vctrl at the integrator's bottom. The rows at 5 and 20 MHz lie far
          from the band ends, and the ``dr`` run at fast_cold and 13.1 MHz had
          trimmed its slave to the floor without failing, since its search
          stopped after a fixed count.
:Cause:   The converter's floor, 10.2 uA at typ, held the master's lowest
          90-degree frequency at 13.9, 8.8 and 5.8 MHz in bands 3, 2 and 1 at
          fast_cold (``bands`` bench), above the table's lower edges of 13,
          8.2 and 5.2 MHz. At one floor current that frequency is 1.6 times
          higher at fast_cold than at slow_hot, and the band edges had been
          chosen before the floor was raised (note 6.1).
:Tried:   The floor at half its current put the band bottoms at fast_cold at
          9.4, 5.9 and 3.9 MHz, but from the low rail at slow_hot and 20 MHz
          the loop had not locked after 34 us (-19.8 %). In a scratch copy of
          that run, mi carried 20.5 mV against 45 mV with the former floor and
          the multiplier ports 107 against 241 mV, because the master's input
          node at the floor adds about 50 degrees of lag at 20 MHz, against
          28 degrees before. The quads then no longer switch, and vctrl climbed
          at about 50 mV/us. At 0.57 of the former current that lock took
          27.4 us, and at two thirds 22.1 us, against 15.5 us before. The
          crossover at fast_cold and 20 MHz rose from 161 kHz to 203, 198
          and 190 kHz, with margins of 61.9, 62.5 and 63.4 degrees, because
          Mc carries more of Itune at the same lock point.
:Fix:     The floor is two thirds of its former current, 6.6 uA at typ
          (6.5 to 6.7 uA over the corners), with XMNf at the same area and
          overdrive. The band bottoms at fast_cold are 11.05, 6.96 and
          4.62 MHz, and each edge of the band table lies within 1.3 % of the
          geometric middle of the overlap of its two bands over the four
          corners, so the table was kept (datasheet, section 3.3). Rows
          ``band_bottoms`` and ``band_tops`` hold the whole loop at the
          table's edges, and both trim searches now void their run when they
          have not converged. The drawn core is unchanged, since the floor
          devices lie outside it.

9.2 Stretch row voided by the trim check
----------------------------------------

:Symptom: In the clean-clone run on commit 3b05b66 the stretch row
          ``lock_40mhz`` gave no value, because the ``loop`` bench's trim
          search at typ and 40 MHz ended 0.07 % short of fref after its seven
          points and now voids its run.
:Cause:   Near the top of band 3 f90 bends over with vctrl, so the secant
          approaches from below in small steps. A scratch copy of that run
          converged at the eighth point.
:Fix:     The secant takes up to ten points. It stops once converged, so no
          run that converged within seven points changes. The row reads
          +0.18 % in the clean-clone run on commit 48c918f.
