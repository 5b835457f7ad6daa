================================================
hueco-bias tuning bias generator, datasheet
================================================

1 Description
=============

hueco-bias sets the delay of the continuous-time all-pass taps of a wireline
receiver equalizer on IHP SG13G2. It runs from 3.0 to 3.6 V over -20 to 105 C
and uses sg13_hv MOS, cap_cmim and rppd only. A master all-pass section is
phase-locked to a sine reference so that its 90-degree frequency equals fref.
The same tuning voltage sets a slave section of identical design, whose
90-degree frequency then tracks fref from 5 to 20 MHz without trim.

The sections are first-order current-mode all-pass filters made of two
square-law current inverters, after Fig. 2 of "A CMOS Analog Continuous-Time
Delay Line with Adaptive Delay-Time Control" (Bult and Wallinga, Section II).
Because the master keeps unit gain and its phase runs monotonically from 0 to
-180 degrees, the product of its input and output has one sign on each side of
lock, and the loop captures from either rail (Sections IV and VII of that
paper).

2 Pins
======

The top-level subcircuit is ``hueco_bias``. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - ibias
     - input
     - 10 uA from the bench into the pin
   * - ref
     - input
     - Sine, 5 to 20 MHz (40 MHz stretch), 0.2 V peak, from 50 ohm. Each
       harmonic must be at most -46 dBc. The pin is AC-coupled inside.
   * - sig_in
     - input
     - Signal to delay, DC-coupled into a linear input stage of its own
   * - sig_out
     - output
     - Tap current of the slave. It must drain into a low-impedance summing
       node held between 0.9 and 1.5 V.
   * - vtune
     - output
     - Tuning voltage for further slave sections
   * - band1, band0
     - input
     - Static band select at vdd or vss levels

3 Operation
===========

3.1 Section
-----------

Each current inverter has a diode-connected core PMOS from vdd to its node and
a second core PMOS from the node to an NMOS mirror, gated at v2n = vdd - V2.
Its input resistance is R = 1/(2K(V2 - 2Vt)). The first inverter of a section
gives three copies of the inverse of its input current: the tap, the direct
output and the feed of the second inverter, whose node carries the band
capacitor C. The second inverter returns twice the low-passed current, so the
section output is the input times (1 - sRC)/(1 + sRC). The tap copies are
cascoded on a bias of their own, so the load on sig_out does not reach the
section.

3.2 Tuning law
--------------

The converter turns vtune into Itune = Kc (vtune - Vtc)^2 through an NMOS
(12.7/17, Kc about 42 uA/V^2) and passes it through a replica of one pair of
core PMOS at half their W/L and twice their area, drawn as four separate
devices, which sets v2n. Every core branch then rests at Itune and

    w0 = 1/(RC) = 4 sqrt(K Kc) (vtune - Vtc) / C,

linear in vtune. An 8.75 uA floor holds the master's 90-degree frequency near
a quarter of its band top at the low rail, so that the detector still sees a
usable reference there. The floor devices of master and slave share one gate
line, so the two floors differ only by their own mismatch. At the high rail a
follower holds v2n at a replica of the core's NMOS mirror, so V2 stops where
the core would leave saturation at any supply and corner. Copies of V2 and of
the sections' quiescent level at Itune/8 (``v2c`` and ``mid``) feed the
prefilter and the input stages, so that none of their signal reaches the
master's own V2. The slave's converter takes vtune through a 26 kOhm, 10 pF
low-pass outside the loop, which keeps the follower's noise off so.

3.3 Bands
---------

The capacitor is switched in four bands, coded in binary on band1 and band0,
by PMOS switches on the bottom plates inside each section. The switches
decode the code themselves. A bench or a user selects the band from fref as
below. The gated frequencies, 5 and 20 MHz, were placed at 87 % of the top of
their bands at slow_hot and 3.0 V, where the headroom clamp limits the range.
Band 3 has since been trimmed by 5 % of its capacitance, with the core PMOS
scaled to 95 % of their area at the same W/L, which cuts every current that
follows Itune at 20 MHz by about 10 %. By that ratio 20 MHz now sits near 83 %
of the top of band 3 at slow_hot, an estimate that no run has measured. Band
2 keeps its total capacitance.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 30

   * - Band
     - band1, band0
     - C of the bank
     - fref
   * - 3
     - 1, 1
     - 1.71 pF
     - above 13 MHz
   * - 2
     - 1, 0
     - 3.72 pF
     - 8.2 to 13 MHz
   * - 1
     - 0, 1
     - 6.37 pF
     - 5.2 to 8.2 MHz
   * - 0
     - 0, 0
     - 11.82 pF
     - 5.2 MHz and below

The band edges of the master, with vctrl held at 0 V and at vdd, are given in
MHz below for each corner. They come from design runs of the ``pair`` bench on
the schematic, before the floor was raised to 17.5 uA, so the lower edges are
now higher.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Itune at the top
   * - typ
     - 1.23 to 9.85
     - 2.01 to 15.95
     - 3.14 to 24.74
     - 4.92 to 38.46
     - 140 uA
   * - slow_hot
     - below 1 to 5.73
     - 1.42 to 9.32
     - 2.25 to 14.63
     - 3.58 to 22.98
     - 77 uA
   * - slow_cold
     - 1.25 to 7.85
     - 2.13 to 13.32
     - 3.25 to 20.18
     - 5.18 to 32.02
     - 89 uA
   * - fast_cold
     - 1.64 to 15.56
     - 2.64 to 24.95
     - 4.08 to 38.36
     - 6.26 to 58.64
     - 243 uA

Before the band-3 trim, Itune at the gated points was 20.4 and 22.7 uA at
fast_cold (5 and 20 MHz), 31 and 32 uA at typ and about 52 uA at slow_hot,
the core overdrive 0.20 V at fast_cold and 0.41 V at slow_hot, and the
mirrors' overdrive at least 0.39 V. At typ and 20 MHz the master section now
draws 0.232 mA in seven branches, so Itune is about 33 uA (section 3.6).
The other points at 20 MHz move by the same ratio and were not measured
again.

3.4 Reference path, detector and loop
-------------------------------------

``ref_input`` is an NMOS pair driven from a fixed capacitive divider of the
pad (one fifth). Its tail copies Itune from the replica, so its
transconductance follows 1/R of the section. ``prefilter`` then passes its
current through two copies of the section's low-pass half on the V2 copy,
with their own band capacitors, so that the reference's 3rd and 5th harmonics
fall against the fundamental by about five and thirteen at every tuning
point. mi carries about 63 mV peak at typ and 20 MHz, in the block-current
run of section 3.6.

Each of mi and mo feeds one preamp stage (a 20/0.5 NMOS pair of about 22 uA
with 54 kOhm rppd loads, gain about 6) that is DC-coupled against its own
input's level, taken through a 200 kOhm, 2 pF low-pass (400 kHz). The
replica level ``mid`` sat 10 to 15 mV off the section nodes, which skewed
the quads' duty cycle and put fref on vctrl (failure note 6.9). The preamps
drive two Gilbert cells with x and y interchanged. Both pairs of both cells
switch hard, so the detector slope Km is (4/pi) I R, 1.03 V/rad at typ and
20 MHz in the ``multiplier`` run of the clean-clone run on commit 416ad50.
The multiplier's tails carry 11.5 uA, because the preamp pole near 24 MHz
would otherwise leave the quads short of full switching at 40 MHz (failure
note 7.9). The upper pairs are DC-coupled to the preamps and
the lower pairs AC-coupled at 230 kHz. The rppd loads, a 1 pF capacitor and
the integrator input set the ripple pole near 700 kHz. The preamps and the
integrator take their currents from a constant-gm core with a start-up
circuit in ``bias``. The multiplier's tails copy the bench current, because
I R would otherwise follow 1/mu. A folded-cascode OTA with rppd degeneration
integrates the detector output on 10 pF into vctrl, and a two-stage Miller
follower inside the loop (18 uA output stage) drives vtune.

Below Vtc the prefilter's poles would follow the master down to its floor,
and mi would fall to about 12 mV at slow_hot, too little to switch the quads.
The ``acquisition`` block therefore pulls 3.8 uA from the prefilter's V2 copy
while the converter's Mc is off. A copy of Mc releases it once Mc carries
about 3 uA, a third of its current at the lowest lock point, so it is off at
lock (failure note 6.12).

3.5 Signal input and tap output
-------------------------------

The slave is driven by ``sig_input``, a class-A stage. A resistive divider to
0.65 vdd (97.5 and 52.5 kOhm on the pad side, a quiet divider of the same
ratio from vss) feeds an NMOS pair degenerated by 11.6 kOhm, with tails of
1.5 Itune each, into a current inverter whose output devices into si are
copies of the prefilter's output devices into mi. Its THD at the amplitude
where so reaches 1 % is 0.77 to 0.97 % at 20 MHz, so it sets the dynamic
range, and so reaches 1 % with 1.0 to 2.4 V peak at sig_in. Two class-AB
versions were built and not adopted (failure notes 7.4 to 7.6).

The tap current of the slave leaves at sig_out. Its PMOS copy and NMOS mirror
are cascoded on two lines of their own, made in each converter at the levels
of V2 and vcn, so the tap copies sit at the Vds of the section's other copies
and the tap swing reaches neither V2 nor vcn. The master's tap drains into a
class-AB follower pair near 1.2 V, which keeps its cascodes saturated over
the mi current's whole swing (failure note 7.2). The ``dr`` bench reads the
tap current against the current into si at the amplitude where so reaches
1 % THD (rows ``tap_gain`` and ``tap_thd``). About 1.2 % of the current into
si flows into the slave's replica preamp, as it does into the detector's
preamp on mi, so the tap gain reads about 1.5 % low (failure note 7.1).

3.6 Supply current by block
---------------------------

The table gives the supply current of each block at typ, 3.3 V and 20 MHz,
with vctrl held at the master's trim point and the reference and signal
running. It comes from a scratch copy of the ``loop`` bench's run on the
circuit of commit 416ad50 (schematic), with each block on its own zero-volt
source and the current averaged from 2 to 3 us. The copy is not part of the project. The
budget column is that of the plan's revision 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Current (mA)
     - Budget (mA)
   * - two all-pass sections
     - 0.459
     - 0.46
   * - two tap dummies
     - 0.065
     - 0.065
   * - two converters (each 54 uA, its replica 28 uA)
     - 0.107
     - 0.12
   * - two preamps and the slave's two replicas
     - 0.089
     - 0.09
   * - ``sig_input``
     - 0.196
     - 0.10
   * - ``prefilter``
     - 0.062
     - 0.065
   * - ``ref_input``
     - 0.038
     - 0.045
   * - ``bias``
     - 0.044
     - 0.045
   * - multiplier and integrator
     - 0.063
     - 0.065
   * - follower
     - 0.034
     - 0.04
   * - master's tap load, floor bias and ``acquisition``
     - 0.016
     - 0.012
   * - total
     - 1.174
     - 1.127

The ``loop`` bench reads 3.90 mW over its tracking window at the same point,
against the 3.87 mW of the table's total. ``sig_input`` is 0.10 mA over its
budget, and the other blocks together 0.05 mA under theirs.

4 Characteristics
=================

Every figure below comes from the schematic, with estimated wire loads and the
kit's junction areas, in the clean-clone run of the CI script on commit
416ad50 (section 5.1). That run failed only on the rows listed in
``signoff/pending``. The core is not drawn yet, so no figure comes from an
extracted layout, and the model does not exist yet. The table gives the worst
value over the corners and mismatch samples that each row names.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 36 14

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - tracking
     - within +-3 %
     - +1.54 %
     - slow_hot 20 MHz, sample 1 (-1.48 to +1.54 % over 40 samples)
     - met
   * - lock_time
     - at most 40 us
     - 15.5 us
     - slow_hot 20 MHz from the low rail (5.4 to 15.2 us elsewhere)
     - met
   * - delay_ripple
     - at most 0.5 %
     - 0.065 %
     - slow_hot 5 MHz
     - met
   * - gain_flatness
     - at most 0.4 dB
     - 0.32 dB
     - typ 20 MHz, sample 5
     - met
   * - dynamic_range
     - at least 60 dB
     - 55.5 dB
     - fast_cold 20 MHz (57.6 to 59.9 dB at the other corners at 20 MHz, 62.4 to 66.0 dB at 5 MHz)
     - missed
   * - loop_phase_margin
     - at least 60 deg
     - 67.5 deg
     - fast_cold 20 MHz, crossover 156 kHz (51 to 61 kHz at slow_hot)
     - met
   * - follower_phase_margin
     - at least 60 deg
     - 91.3 deg
     - fast_cold (91.3 to 101.5 deg)
     - met
   * - power
     - at most 4 mW
     - 3.90 mW
     - typ 20 MHz
     - met
   * - function_typ
     - within +-3 %
     - -0.08 %
     - typ 20 MHz from the low rail
     - met
   * - function
     - within +-3 %
     - -0.25 %
     - fast_cold 20 MHz from the high rail (-0.25 to +0.08 % over the 16 points)
     - met
   * - startup
     - at most 40 us
     - 17.5 us
     - slow_hot 20 MHz (5.6 to 9.5 us at the other corners)
     - met
   * - model_agreement
     - at most 1 pp
     - not measured
     - model not built
     - open
   * - lock_40mhz (stretch)
     - within +-3 %
     - +0.39 %
     - typ 40 MHz
     - stretch
   * - pair_mismatch
     - sigma at most 0.92 %
     - 0.49 %
     - slow_hot 5 MHz (0.30 to 0.49 % at the other points)
     - met
   * - detector_zero
     - within +-0.3 %
     - +0.044 %
     - typ 5 MHz
     - met
   * - dynamic_range_band3_bottom
     - at least 60 dB
     - 54.2 dB
     - fast_cold 13.1 MHz (54.7 to 57.1 dB at the other corners)
     - missed
   * - tracking_harmonics
     - within +-3 %
     - -0.27 %
     - fast_cold 20 MHz, 3rd at 117 and 5th at 34 degrees (-0.27 to +0.06 % over the eight points)
     - met
   * - tap_gain
     - within +-2 %
     - -1.52 %
     - fast_cold 20 MHz (-1.52 to -0.94 % over the eight points)
     - met
   * - tap_thd
     - at most 1 %
     - 0.92 %
     - typ 20 MHz (0.39 to 0.92 % over the eight points)
     - met

Rows marked as missed are open and listed, with their reasons, in
``signoff/pending``. The corners are typ (tt, 3.3 V, 27 C), slow_hot (ss,
3.0 V, 105 C), slow_cold (ss, 3.0 V, -20 C) and fast_cold (ff, 3.6 V, -20 C),
with the passive corners of the same side.

The ``dr`` bench prints the peak signal at so and the noise beside each
dynamic range, with the tap current's gain and THD and the input current's
THD at the same amplitude. They are listed below for the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Point
     - sig_in peak (mV)
     - so peak (mV)
     - noise (uV)
     - DR (dB)
     - tap gain (%)
     - tap THD (%)
   * - typ 5 MHz
     - 1813
     - 155
     - 61.4
     - 65.0
     - -1.11
     - 0.83
   * - typ 20 MHz
     - 1461
     - 128
     - 119
     - 57.6
     - -1.4
     - 0.92
   * - slow_hot 5 MHz
     - 2250
     - 167
     - 67.4
     - 64.9
     - -1.18
     - 0.39
   * - slow_hot 20 MHz
     - 2418
     - 185
     - 132
     - 59.9
     - -1.43
     - 0.88
   * - slow_cold 5 MHz
     - 2090
     - 154
     - 55.0
     - 66.0
     - -0.94
     - 0.92
   * - slow_cold 20 MHz
     - 1461
     - 114
     - 107
     - 57.6
     - -1.21
     - 0.9
   * - fast_cold 5 MHz
     - 1096
     - 108
     - 58.1
     - 62.4
     - -1.13
     - 0.75
   * - fast_cold 20 MHz
     - 949
     - 93
     - 110
     - 55.5
     - -1.52
     - 0.85
   * - typ 13.1 MHz
     - 822
     - 95
     - 116
     - 55.2
     - -1.83
     - 1.06
   * - slow_hot 13.1 MHz
     - 1270
     - 131
     - 130
     - 57.1
     - -1.76
     - 0.98
   * - slow_cold 13.1 MHz
     - 764
     - 80
     - 103
     - 54.7
     - -1.59
     - 0.93
   * - fast_cold 13.1 MHz
     - 616
     - 74
     - 103
     - 54.2
     - -1.85
     - 0.97

The tap rows are judged at 5 and 20 MHz. At 13.1 MHz, the bottom of band 3,
the tap THD reads up to 1.06 % at typ, because the input current there
carries 1.13 %. The noise targets of the plan (at most 97 uV at so) are met
at 5 MHz only. At fast_cold and 20 MHz the slave section gives 78.5 uV,
``sig_input`` 60.7 uV, the slave converter 37.6 uV and the tap dummy 26.2 uV
(at typ 85.2, 65.4, 41.3 and 28.3 uV). The swing at 1 % THD (93 to 185 mV at
20 MHz) stays below the plan's 155 mV at every corner but slow_hot, because
the class-A input stage reaches 1 % first.

5 Verification
==============

The benches are plain ngspice decks in ``benches/``. They are listed below with
what they measure.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Kind
     - Figures
   * - loop
     - Whole circuit, closed loop. Runs that judge the locked state start
       from the master's 90-degree point, found by a secant trim search by
       AC with vctrl held, and run 11 us. Runs from a rail run 34 us. At
       5 MHz a run from a rail lasts 41 us, and sig_in carries a probe tone
       at 0.8 fref in place of fref for the last 5 us. Every other run
       carries fref alone.
     - track_err_pct, lock_us, ripple_pct, power_mw
   * - pair
     - Master trimmed to 90 degrees by AC with vctrl held, slave read at the
       same vtune, each phase turned into its own 90-degree frequency
     - pair_err_pct
   * - flat
     - Slave AC response at its own 90-degree point, vctrl held
     - flatness_db
   * - dr
     - Input amplitude for 1 % THD at so, and .noise at so from 100 kHz to
       fref with vctrl held hard. At that amplitude the tap current at
       sig_out is read against the current into si, the sum of the drain
       currents of ``sig_input``'s four output copies
     - dr_db, so_peak_mv, noise_uv, tap_gain_err_pct, tap_thd_pct
   * - loopgain
     - Detector slope by two short transients, integrator and V2 path by AC,
       ripple filter as the drawn 700 kHz pole
     - pm_deg, fc_khz
   * - follower
     - Follower loop gain with the section pair and 1 pF as its load
     - pm_deg
   * - startup
     - Supply and bias ramp in 2 us, then lock, 34 us
     - lock_us
   * - multiplier
     - Two preamps, the multiplier and the integrator's input, ports driven
       through the section-node impedance exactly 90 degrees apart
     - zero_err_pct, km_v_per_rad
   * - integrator
     - Integrator alone
     - fu_hz, dc_gain_db, offset_mv
   * - refpath
     - ref_input and prefilter: amplitude at mi over tuning, harmonic ratios
     - design run only
   * - bias_startup
     - Constant-gm core from a supply ramp
     - design run only
   * - sig_input
     - ``sig_input`` alone with its output held at the replica level,
       THD of its output current at a given peak current
     - design run only

The tracking error is 100 (f90/fref - 1), where f90 = fref/tan(-phi/2) and phi
is the phase of so against si at fref over the last 4 us of the run, or the
last 4 us before the probe tone where there is one.
The delay ripple is found from the probe's sidebands at fprobe +- 2 fref over
the last 4 us, with the amplitude-modulation part removed, as a peak-to-peak
change of the section's time constant. The ``dr`` bench reads its tones,
THD and tap gain with ``benches/tone_measure.inc``. The measurement scripts
and that file have unit tests on synthetic signals in ``tests/``.

5.1 Runs
--------

The figures of section 4 come from one clean clone of commit 416ad50, on
which the CI script ran the unit tests and the whole sign-off run on 8 cores
with an empty HOME. The CPU time of each row below is the sum of the wall
times of its runs, each on one core, read from the run folders' file times.

.. list-table::
   :header-rows: 1
   :widths: 50 12 18 20

   * - Rows
     - Runs
     - Core-minutes
     - Longest run
   * - tracking
     - 40
     - 21.3
     - 0.9 min
   * - lock_time, function, delay_ripple, power, function_typ
     - 16
     - 19.8
     - 1.9 min
   * - dynamic_range, dynamic_range_band3_bottom, tap_gain, tap_thd
     - 12
     - 8.0
     - 0.8 min
   * - pair_mismatch
     - 40
     - 7.7
     - 0.2 min
   * - gain_flatness
     - 40
     - 6.4
     - 0.2 min
   * - startup
     - 4
     - 5.8
     - 1.7 min
   * - tracking_harmonics
     - 8
     - 4.1
     - 0.7 min
   * - loop_phase_margin
     - 8
     - 3.7
     - 0.5 min
   * - detector_zero
     - 12
     - 2.3
     - 0.3 min
   * - lock_40mhz
     - 1
     - 1.1
     - 1.1 min
   * - follower_phase_margin
     - 4
     - 0.1
     - 0.0 min

The rows took 80 core-minutes, and the sign-off's spec check 10.3 minutes of
wall time. The planted fault took 31 s and the whole CI script 11.3 minutes
(5001 s of user time). The budget of the plan is 440 core-minutes and the aim
30 minutes. Against the 661 core-minutes of the run on commit cbd5b3d, two
changes count. The locked runs stop at 11 us, the rail runs at 34 us (41 us
with the probe) and the start-up runs at 34 us, where they took 20, 45 and
45 us (failure note 7.11). On this machine the old decks' runs took about a
quarter to a sixth of the wall time that the cbd5b3d run recorded for them, so most of
the drop is the machine's. From design runs of both decks on this machine,
the shorter runs alone were estimated to bring 661 to about 494
core-minutes. The reference harmonics were not varied beyond the worst
phases of the own row ``tracking_harmonics``.

5.2 Design runs outside CI
--------------------------

The crossings of the corner ranges, the contribution tables and the step
check of the loop are make targets. The crossings and the tables were run
again on the schematic of commit 416ad50, because nearly every block changed
in this revision. The crossings rerun each block's shortest bench with the
kit's corner libraries, temperature and supply exchanged by
``tools/crossing.py``. Their figures are kept in ``doc/results/crossings.txt``
and summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Figures at the four crossings
   * - pair (5 MHz)
     - pair_err_pct -0.022 to -0.019 % (nominal)
   * - multiplier
     - zero_err_pct 0.026 to 0.041 %, Km 0.93 to 1.13 V/rad, ports switched
       at 437 to 479 mV
   * - integrator
     - gm 6.5 to 7.4 uS, fu 97 to 108 kHz, offset 0.26 to 0.49 mV, DC gain
       67 to 71 dB
   * - follower
     - phase margin 83.6 to 102.1 degrees, gain margin 15.4 to 23.5 dB
   * - refpath
     - mi 60 to 69 mV at 20 MHz, 3rd at -47.6 dBc or lower at mi
   * - bias_startup
     - core at 90 % of its current 5.5 to 6.4 us after the start of a
       10 us supply ramp, 8.9 to 15.7 uA

The crossings are slow_cold_high (ss, wcs, -20 C, 3.6 V), fast_hot_low (ff,
bcs, 105 C, 3.0 V), slow_mos_fast_passives (ss, bcs, 105 C, 3.0 V) and
fast_mos_slow_passives (ff, wcs, -20 C, 3.6 V). Every block works at each of
them, so no row was added.

The step check (``make -k step``) steps fref by 1 % in the locked loop at
typ and 20 MHz. It was last run on commit f9bc025 and not again in this
revision, so its figures belong to that circuit. vctrl rose by 10.2 mV with a 10 to 90 % time of 2.1 us and an
overshoot of 0.26 % (averaged over one fref period, 0.97 % with the ripple).
The ``loopgain`` bench gives 112 kHz and 73.0 degrees there. A loop of that
crossover and margin would rise in about 3.1 us and overshoot by about 0.1 %,
so the drawn loop is about 1.5 times faster than the bench predicts and
close to its damping (failure note 6.3). On commit c377d28, before the
preamp change, the same check had given 2.3 us and 2.2 %. The contribution
tables are in the contribution document.

5.3 Plots
---------

The lock transients at typ below were drawn by ``make plots`` from the loop
runs of the clean-clone sign-off run on commit 416ad50 (schematic), with
``RUNS`` set to that clone's run folder.

.. image:: plots/lock_typ.png

6 Layout
========

``section_pair`` is not drawn yet. Every figure of this datasheet is
therefore from the schematic, and the extracted comparison of mo and so has
not been run.

7 Model
=======

The Python model of tracking error, control ripple and slave noise is not
built yet, so the row ``model_agreement`` is open.
