==========================================
hueco-bias design review
==========================================

1 Scope
=======

The architecture was reviewed before any circuit work by reviewers who had no
part in it. They worked concrete cases through the plan by hand and reported
only faults that they could show with a failing case. Every finding below held
and was fixed in the plan before the first circuit. A second reading of the
plan added the cases of section 3. The column "Covered by" names the sign-off
row, bench or recorded run that shows the fix. "Not yet run" is written where
that is so.

2 Findings of the first review
==============================

The findings, their failing cases and their fixes are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Any corner, 20 MHz. mo carries the tap dummy and a preamp input, so
       carries a tap dummy and whatever hangs on sig_out. 60 to 100 fF more on
       one output node moves the slave 3 to 5 % from the master.
     - fatal
     - so carries the same preamp and the same tap dummy as mo, inside
       ``section_pair``. sig_out is the slave's tap current and does not
       touch so.
     - Rows ``tracking`` and ``function`` on the extracted core. Own rows
       ``core_mo_so`` and ``core_mi_si`` hold the extracted capacitance of
       mo against so and of mi against si to 4 fF (0.06 and 0.10 fF in the
       clean-clone run on commit d0dd1d7).
   * - R2
     - Typ, 20 MHz. One Gilbert cell delays its lower port through the
       common-source node, 1.5 to 10 % of lock error.
     - fatal
     - Two Gilbert cells with x and y interchanged and outputs summed, each
       port AC-coupled at its own common mode.
     - Own row ``detector_zero`` at 5, 20 and 40 MHz (``multiplier``
       bench), rows ``tracking`` and ``lock_40mhz``.
   * - R3
     - Fast_cold, 5 MHz, start from the high rail. A series capacitor into
       the master makes the detector output fall by (5/45)^2.
     - fatal
     - ``ref_input`` is an NMOS pair whose tail copies Itune from the
       section's replica, so its transconductance follows 1/R and mi keeps
       the same amplitude at every tuning point.
     - Row ``lock_time`` at vstart 1. The run with no reference: not yet
       run.
   * - R4
     - Slow_hot, 20 MHz. A preamp self-reference at 100 kHz lags the
       acquisition ramp and gives a one-signed detector output.
     - fatal
     - Self-reference corner near 1 MHz, preamp outputs AC-coupled into the
       multiplier.
     - Rows ``lock_time``, ``startup`` and ``function``.
   * - R5
     - Fast_cold, 5 MHz, one capacitor. Dynamic range 52 to 57 dB.
     - fatal
     - Capacitor switched in three bands by band1 and band0.
     - Row ``dynamic_range``.
   * - R6
     - Fast_cold, 5 MHz. Core devices sized for matching at 50 mV overdrive
       load the nodes and break flatness, power and margin.
     - fatal
     - The bands keep the overdrive at 0.12 V or more. Gate capacitance on
       a section node stays under 0.3 C.
     - Rows ``tracking``, ``gain_flatness``, ``power`` and
       ``loop_phase_margin``.
   * - R7
     - Fast_cold, 5 MHz. The vtune-to-V2 pole is missing from the loop
       budget.
     - serious
     - Replica at 2 Itune through twice the width, 1 pF on V2, pole above
       5 MHz. The ``loopgain`` bench includes the AC path from vctrl to V2.
     - Row ``loop_phase_margin``. The step cross-check: not yet run.
   * - R8
     - Any corner. Reference harmonics enter a compressed detector to first
       order.
     - serious
     - Port level about half of full switching. Reference harmonics at most
       -46 dBc.
     - Own row ``tracking_harmonics`` (case S2 below), with the 3rd and 5th
       at -46 dBc and the worst phase found at typ.
   * - R9
     - Slow_hot, 20 MHz, from the high rail. The plan's slew figure was
       wrong and lock came to 34 to 35 us.
     - serious
     - Constant-amplitude input (R3), clamp placed where the phase error
       is large, integrator set for a faster crossover.
     - Row ``lock_time`` at vstart 0 and 1.
   * - R10
     - Typ, 40 MHz. A fixed-current clamp stops the top band near 35 MHz.
     - minor
     - The clamp holds v2n at a replica of the core's NMOS mirror, so it
       follows supply and corner.
     - Stretch row ``lock_40mhz``.
   * - R11
     - The run table summed to 130 CPU-minutes, not 120.
     - minor
     - Plan figure corrected. The first landing measures the longest run.
       The measured cost is about twice the plan's, and is still open for a
       2-core machine.
     - Measured by the first whole run: the longest ``loop`` run took 571 s
       and the whole run 63 minutes on 8 cores, recorded in the datasheet,
       section 5.1.

3 Cases of the second reading
=============================

Two more cases were found by reading the plan and the specification. Each was
run on the schematic, as noted, and each is kept as a row of the project's own
configuration or on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Dynamic range is judged at 5 and 20 MHz only. At 12.5 MHz, the bottom
       of band 2, the overdrive is lowest for the capacitor, so the slave
       can give about 4 dB less than at either gated point.
     - serious
     - Own row ``dynamic_range_band2_bottom`` at 12.5 MHz, every corner,
       60 dB, for the first circuit's three bands. With the four bands of
       revision 3 the lowest overdrive is at the bottom of band 3, so the row
       became ``dynamic_range_band3_bottom`` at 13.1 MHz. The schematic
       misses it (53.2 to 57.1 dB, clean-clone run on commit 47de8b9), and
       so does the row at 5 and 20 MHz. Both are on the pending list.
     - ``dr`` bench at 13.1 MHz
   * - S2
     - The reference may carry each harmonic at -46 dBc, but no gated
       tracking run has them, and the tracking budget's 0.3 % line is
       already spent by skew and loading.
     - serious
     - The ``loop`` bench takes h3, h5 and their phases p3 and p5.
       At typ and 20 MHz the 3rd harmonic at 0, 90, 180 and 270 degrees
       moved the tracking error by at most 0.06 percentage points, and
       180 degrees was worst. Skew and loading limits were not tightened,
       since the harmonics take so little.
     - Own row ``tracking_harmonics`` at 5 and 20 MHz at every corner, with
       the 3rd at 180 degrees. It is met except at slow_hot and 20 MHz,
       where the loop does not lock in time with or without harmonics.

4 Findings on revision 3
========================

Revision 3 of the plan was read once more after the first whole circuit had
been measured. The findings and the run or row that covers each are listed
in the table below. The figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Fast_cold, 5 and 20 MHz, Itune 12 uA. The core's weights give
       1.32 sqrt(sp^2 + sn^2) with s = sigma Vt / Vov, and the NMOS mirror
       term alone is 1.75 %/L at 12 uA.
     - serious
     - Four binary bands with 5 and 20 MHz at 87 % of their slow_hot band
       tops, mirrors 7.5/2.5, added PMOS area on the direct and feed copies,
       converter and V2 replica drawn as separate large devices.
     - Own row ``pair_mismatch`` (``pair`` bench, every corner, 5 and
       20 MHz, five samples, sigma at most 0.92 %): 0.86 % at slow_cold and
       fast_cold and 5 MHz, 0.64 to 0.81 % at the other points, in the
       clean-clone run on commit cbd5b3d. Contribution tables in the contribution document,
       made on commit f9bc025 after the two converters' floors were given
       one gate line: 0.85 % for the pair at fast_cold and 5 MHz (core
       0.83 %, converter 0.19 %) and 0.57 % at typ and 20 MHz.
   * - R13
     - Any corner, worst at 5 MHz. Hard-switched ports compare zero
       crossings, and a -46 dBc 3rd and 5th at their worst phases give up
       to 1.45 %.
     - serious
     - ``prefilter``, two low-pass stages on the master's V2 copy between
       ``ref_input`` and mi. The ``refpath`` bench measured the 3rd at 0.12
       to 0.20 and the 5th at 0.026 to 0.074 of their pad ratios.
     - Own row ``tracking_harmonics`` at 117 and 34 degrees, every corner,
       5 and 20 MHz.
   * - R14
     - Typ, 20 MHz. A quad held to 0.2 % offset with a 100 MHz port pole
       and a second stage does not fit in 4 mW.
     - serious
     - One preamp stage a path, quads of 16 um2 switched hard, the two
       interchanged cells averaged. The port pole reached 40 MHz, not
       100 MHz.
     - Row ``power``: 5.40 mW at typ and 20 MHz, missed and listed.
       Contribution tables of the detector (0.26 % at fast_cold and 5 MHz,
       0.29 % at typ and 20 MHz, commit f9bc025) in the contribution
       document.
   * - R15
     - 60 locked-state runs, 16 rail runs and 4 start-up runs take about
       41 minutes on 8 cores.
     - minor
     - Locked-state rows start from the master's trim point and run 11 us.
       Rail runs stop at 34 us (41 us with the probe at 5 MHz) and start-up
       runs at 34 us.
     - The recorded time of the whole run in the datasheet: 11.3 minutes
       for the whole CI script on commit 416ad50 on 8 cores, with the CPU
       time of each row.
   * - R16
     - Slow_hot, 20 MHz, from the high rail. Kp falls by half on the clamp's
       knee and lock stretches to 24 to 30 us.
     - minor
     - The Kp loss is not fixed. It comes from the converter's Mc entering
       triode, the core's own compression near the top and the clamp's
       early onset. A Kc four times larger was tried and not adopted,
       because f90 then sagged by up to 2.7 % near the high rail (failure
       note 3.5). The crossover at slow_hot was 41 to 43 kHz, and is 51 and
       61 kHz (5 and 20 MHz) since the detector slope rose by 15 % and the
       clamp was redrawn (failure notes 7.9 and 7.12). The slow
       lock from the low rail had another cause, the prefilter's poles
       falling with the master, and the ``acquisition`` block mends it
       (failure note 6.12).
     - Row ``lock_time`` at slow_hot, 20 MHz: 13.2 us from the high rail
       and 15.5 us from the low rail, and at most 15.2 us at every other
       point, in the clean-clone run on commit 416ad50.

5 Findings on revision 4
========================

Revision 4 of the plan, on power, dynamic range, the tap output and CI time,
was read the same way before its circuits were changed. The findings and the
run or row that covers each are listed in the table below. The figures are
schematic, from the clean-clone run on commit 416ad50 unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Fast_cold, 20 MHz. The row's figure is rms over rms, so the plan's
       targets gave 58 dB, not 61, and a converter replica at half current
       raises its noise by up to 1.4 times.
     - serious
     - Targets of at least 155 mV peak at so and at most 97 uV of noise.
       The follower's noise is filtered on the slave's side of vtune
       (26 kOhm and 10 pF, failure note 7.3). The class-AB input stage that
       the targets need was tried twice and not adopted (failure notes 7.4
       to 7.6), so the targets are not met: 93 mV and 110 uV at fast_cold
       and 20 MHz, with the slave converter at 37.6 uV.
     - Row ``dynamic_range`` at 5 and 20 MHz at every corner, with so_peak_mv
       and noise_uv printed beside dr_db: 55.5 dB worst, missed and listed.
   * - R18
     - Typ, 20 MHz. The budget's rows added to 1.145 mA and left out the tap
       and floor bias and the difference to the loop bench, 4.09 mW without
       the band-3 trim.
     - serious
     - Table corrected to 1.127 mA. Every block meets its line but
       ``sig_input``, which stayed class A at 0.196 mA, and the master's new
       tap load (16 against 12 uA with the floor bias). The references to the
       converters and the follower were cut to 5 uA as well (failure note
       7.7).
     - Row ``power``: 3.90 mW, met. Supply current by block in the
       datasheet, section 3.6, from a scratch copy of a ``loop`` run on the
       same circuit: 1.174 mA.
   * - R19
     - Fast_cold, 20 MHz, band 3. A 10 % trim costs 1.4 dB of dynamic range,
       and the nodes in, out, mo and so rise to 0.33 C, which can raise the
       gain flatness toward 0.4 dB.
     - minor
     - Band-3 capacitance 5 % smaller, with the core PMOS and the tap
       dummies' gates at 95 % of their area and the same W/L, and band 2
       kept. The flatness still rose to 0.39 dB, because the halved replica
       had also halved the V2 pole. The replica's capacitor went to 0.5 pF
       (failure note 7.14).
     - Rows ``gain_flatness`` (0.32 dB worst, at typ 20 MHz) and
       ``dynamic_range`` at 20 MHz (55.5 to 59.9 dB).
   * - R20
     - Typ, 20 MHz, seed 1. A separate block deck draws other mismatch than
       the loop under the same seed, so the model would be compared with
       another circuit.
     - serious
     - The model's command bench takes every parameter in the loop's own
       netlist and run, with no device added ahead of the circuit.
     - Row ``model_agreement``: not yet run, as the model is not built.
   * - R21
     - The plan's cuts leave 518 core-minutes, at least 65 minutes on
       8 cores, before the model is added.
     - serious
     - Locked runs of 11 us, rail runs of 34 us (41 us with the probe at
       5 MHz) and start-up runs of 34 us, each length the shortest that
       reproduced the longer runs' figures (failure note 7.11). The trim
       search stops once converged. The model's fault is not built yet.
     - The per-row CPU table of the datasheet, section 5.1: with the
       extracted core in place, 365 core-minutes for the rows and
       50.0 minutes for the whole CI script on 8 cores of a machine about
       2.2 times slower per core than before, clean-clone run on commit
       48c918f (129 core-minutes and 18.3 minutes on commit d0dd1d7). On
       2 or 3 cores of that speed the script would pass 120 minutes, which
       is listed.
   * - R22
     - Fast_cold, 13.1, 8.3 and 5.3 MHz from the low rail. The floor held
       the master above the table's lower edges, up to +10.8 %.
     - serious
     - Floor at two thirds, 6.6 uA at typ.
     - Own rows ``band_bottoms`` and ``band_tops``.
   * - R23
     - Tone at fref: tap gain -5.0 % (typ, 20 MHz). sig_in at 1.2 V DC:
       slave +3.97 % (fast_cold, 20 MHz).
     - serious
     - Datasheet names the tone, fref/5, and centres sig_in on vss.
     - Rows ``tap_gain`` and ``tap_thd``; datasheet, section 3.5.
