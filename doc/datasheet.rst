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
     - Signal to delay, centred on vss (0 V DC) and driven from a
       low-impedance source such as 50 ohm. It is DC-coupled into a linear
       input stage of its own. A DC level on the pin moves the slave's
       90-degree frequency. The pin swings below vss by the signal's peak.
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

linear in vtune. A floor of 6.6 uA at typ (6.5 to 6.7 uA over the corners,
``bands`` bench on the extracted core) is added to Itune and sets the lowest
90-degree frequency of each band (section 3.3). It must lie below the band
table's lower edges at fast_cold, and at slow_hot it must leave the master's
input node fast enough at the low rail to pass a 20 MHz reference to the
detector, or lock from that rail slows. The floor devices of master and slave
share one gate line, so the two floors differ only by their own mismatch. At
the high rail a follower holds v2n at a replica of the core's NMOS mirror, so
V2 stops where the core would leave saturation at any supply and corner.
Copies of V2 and of the sections' quiescent level at Itune/8 (``v2c`` and
``mid``) feed the prefilter and the input stages, so that none of their signal
reaches the master's own V2. The slave's converter takes vtune through a
26 kOhm, 10 pF low-pass outside the loop, which keeps the follower's noise
off so.

3.3 Bands
---------

The capacitor is switched in four bands, coded in binary on band1 and band0,
by PMOS switches on the bottom plates inside each section. The switches
decode the code themselves. A bench or a user selects the band from fref by
the band table below. At slow_hot 20 MHz sits at 79 % of the top of band 3
and 5 MHz at 85 % of the top of band 0, where the headroom clamp limits the
range.

The banks are drawn as 15 um cap_cmim units (0.34 pF each). The drawn wiring
adds about 0.35 pF to each section's capacitor node, and in band 3, where
every switch is open, the floating bottom plates add about as much again
through their own wiring. The band-3 capacitor is therefore 3 units in place
of the 1.71 pF of the schematic design, which holds Itune at typ and 20 MHz
near that design's value (section 6.3). The other capacitors keep their
units. The band table gives the units, the capacitance of the bank alone and
the range of fref that selects each band.

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 30

   * - Band
     - band1, band0
     - C of the bank
     - fref
   * - 3
     - 1, 1
     - 3 units, 1.02 pF
     - above 13 MHz
   * - 2
     - 1, 0
     - 9 units, 3.06 pF
     - 8.2 to 13 MHz
   * - 1
     - 0, 1
     - 17 units, 5.78 pF
     - 5.2 to 8.2 MHz
   * - 0
     - 0, 0
     - 33 units, 11.22 pF
     - 5.2 MHz and below

The range of the master's 90-degree frequency in each band, with vctrl held
at 0 V and at vdd, is given in MHz below for each corner, with Itune at
either end. It comes from ``make bands`` (the ``bands`` bench) on commit
3b05b66, with the extracted core, and is kept in ``doc/results/bands.txt``.
The lower ends are set by the floor and the upper ends by the headroom clamp.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Itune at 0 V and at vdd
   * - typ
     - 2.21 to 10.08
     - 3.57 to 16.21
     - 5.52 to 25.01
     - 9.06 to 41.30
     - 6.6 and 142 uA
   * - slow_hot
     - 1.60 to 5.87
     - 2.61 to 9.53
     - 4.10 to 14.93
     - 6.92 to 25.21
     - 6.5 and 79 uA
   * - slow_cold
     - 2.22 to 8.13
     - 3.70 to 13.58
     - 5.67 to 20.82
     - 9.53 to 35.45
     - 6.6 and 93 uA
   * - fast_cold
     - 2.89 to 15.90
     - 4.62 to 25.38
     - 6.96 to 38.28
     - 11.05 to 61.60
     - 6.7 and 244 uA

Over the four corners, band 3 reaches 11.05 to 25.2 MHz, band 2 6.96 to
14.9 MHz, band 1 4.62 to 9.53 MHz and band 0 2.89 to 5.87 MHz. Each edge of
the band table lies within 1.3 % of the geometric middle of the overlap of
its two bands, so every fref from 5 to 20 MHz lies at least 12 % inside its
band at every corner. Own rows run the whole loop at the table's edges:
``band_bottoms`` from the low rail at fast_cold at 13.1, 8.3 and 5.3 MHz,
and ``band_tops`` from the high rail at slow_hot at 13, 8.2 and 5.2 MHz. In
``signoff sim`` design runs of the ``pair`` bench on the extracted core, with
five mismatch samples at those six points, every master trim converged, and the pair error was at most 1.34 %
(sigma 0.88 to 0.95 % at fast_cold, where Itune is 8.7 to 9.3 uA, and 0.42
to 0.43 % at slow_hot).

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
and mi would fall too far at slow_hot to switch the quads (failure note
6.12). The ``acquisition`` block therefore pulls 3.6 to 3.9 uA from the
prefilter's V2 copy while the converter's Mc is off. A copy of Mc releases it
once Mc carries about 3 uA. At 5 and 20 MHz Mc carries at least 11.8 uA
(fast_cold), so the pull is off at lock. At the band bottoms at fast_cold
(13.1, 8.3 and 5.3 MHz) Mc carries 1.9 to 2.6 uA and the block still pulls
0.9 to 1.7 uA, which raises only the prefilter's poles. These currents were
read at the trim points of ``pair`` runs on the extracted core, in scratch
copies of their decks. There, the reference's 3rd and 5th harmonics at
-46 dBc and their worst phases moved the tracking error by at most
0.09 percentage points in ``signoff sim`` design runs of the ``loop`` bench
at 13.1 and 5.3 MHz.

3.5 Signal input and tap output
-------------------------------

The slave is driven by ``sig_input``, a class-A stage. A resistive divider to
0.65 vdd (97.5 and 52.5 kOhm on the pad side, a quiet divider of the same
ratio from vss) feeds an NMOS pair degenerated by 11.6 kOhm, with tails of
1.5 Itune each, into a current inverter whose output devices into si are
copies of the prefilter's output devices into mi. With a tone at fref/5,
its THD at the amplitude where so reaches 1 % is 0.77 to 0.97 % at 20 MHz,
so it sets the dynamic range, and so reaches 1 % with 1.0 to 2.4 V peak at
sig_in. With a tone near fref, so reaches 1 % THD at a lower amplitude, the
tap gain misses +-2 % at 20 MHz and the tap THD passes 1 % at 5 MHz. In
scratch copies of the ``dr`` bench's typ runs with the tone at fref, each
read over 15 periods after 1 us and 5 periods, so reached 1 % at 548 mV
peak at 20 MHz, where the tap gain read -5.0 % and the tap lagged by
21 degrees, and the tap THD read 1.08 % at 5 MHz. Two class-AB versions
were built and not adopted (failure notes 7.4 to 7.6).

The divider balances with sig_in at 0 V, so the pin is centred on vss and
driven from a low-impedance source (pin table, section 2). A DC level moves
the slave alone. In scratch copies of the ``pair`` bench's fast_cold 20 MHz
run, the slave read -0.01 % off the master at 0 V DC, +1.13 % at 0.6 V and
+3.97 % at 1.2 V. The scratch copies of this section ran on commit 29d66e8
with the extracted core, and are not part of the project.

The tap current of the slave leaves at sig_out. Its PMOS copy and NMOS mirror
are cascoded on two lines of their own, made in each converter at the levels
of V2 and vcn, so the tap copies sit at the Vds of the section's other copies
and the tap swing reaches neither V2 nor vcn. The master's tap drains into a
class-AB follower pair near 1.2 V, which keeps its cascodes saturated over
the mi current's whole swing (failure note 7.2). The ``dr`` bench reads the
tap current against the current into si, with a tone at fref/5, at the
amplitude where so reaches 1 % THD (rows ``tap_gain`` and ``tap_thd``).
About 1.2 % of the current into si flows into the slave's replica preamp, as
it does into the detector's preamp on mi, so the tap gain reads about 1.5 %
low (failure note 7.1).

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

Every figure below comes from the clean-clone run of the CI script on commit
48c918f (section 5.1), with the drawn core ``section_core`` as extracted from
its layout (capacitance only) and every other block as schematic, with
estimated wire loads and the kit's junction areas. That run failed only on the
rows listed in ``signoff/pending``. The model does not exist yet. The table
gives the worst value over the corners and mismatch samples that each row
names. The drawn core's own row, ``pair_layout``, is in section 6.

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
     - -1.21 %
     - fast_cold 20 MHz, sample 1 (-1.21 to +0.66 % over 40 samples)
     - met
   * - lock_time
     - at most 40 us
     - 22.1 us
     - slow_hot 20 MHz from the low rail (5.4 to 13.6 us elsewhere)
     - met
   * - delay_ripple
     - at most 0.5 %
     - 0.055 %
     - slow_hot 5 MHz
     - met
   * - gain_flatness
     - at most 0.4 dB
     - 0.20 dB
     - fast_cold 20 MHz, sample 5
     - met
   * - dynamic_range
     - at least 60 dB
     - 56.1 dB
     - fast_cold 20 MHz (57.6 to 60.0 dB at the other corners at 20 MHz, 62.5
       to 65.6 dB at 5 MHz)
     - missed
   * - loop_phase_margin
     - at least 60 deg
     - 63.4 deg
     - fast_cold 20 MHz, crossover 190 kHz (56 to 67 kHz at slow_hot)
     - met
   * - follower_phase_margin
     - at least 60 deg
     - 91.3 deg
     - fast_cold (91.3 to 101.5 deg)
     - met
   * - power
     - at most 4 mW
     - 3.95 mW
     - typ 20 MHz
     - met
   * - function_typ
     - within +-3 %
     - +0.06 %
     - typ 20 MHz from the low rail
     - met
   * - function
     - within +-3 %
     - +0.13 %
     - slow_hot 20 MHz from the low rail (-0.12 to +0.13 % over the 16 points)
     - met
   * - startup
     - at most 40 us
     - 24.7 us
     - slow_hot 20 MHz (6.3 to 11.0 us at the other corners)
     - met
   * - model_agreement
     - at most 1 pp
     - not measured
     - model not built
     - open
   * - lock_40mhz (stretch)
     - within +-3 %
     - +0.18 %
     - typ 40 MHz
     - stretch
   * - pair_mismatch
     - sigma at most 0.92 %
     - 0.75 %
     - fast_cold 5 MHz (0.42 to 0.70 % at the other points)
     - met
   * - detector_zero
     - within +-0.3 %
     - +0.044 %
     - typ 5 MHz (schematic, no drawn block)
     - met
   * - core_mo_so
     - at most 4 fF
     - 0.06 fF
     - extracted netlist of section_core
     - met
   * - core_mi_si
     - at most 4 fF
     - 0.10 fF
     - extracted netlist of section_core
     - met
   * - dynamic_range_band3_bottom
     - at least 60 dB
     - 53.6 dB
     - fast_cold 13.1 MHz (54.8 to 57.2 dB at the other corners)
     - missed
   * - tracking_harmonics
     - within +-3 %
     - -0.14 %
     - slow_hot 5 MHz, 3rd at 117 and 5th at 34 degrees (-0.14 to +0.09 % over
       the eight points)
     - met
   * - tap_gain
     - within +-2 %
     - -1.49 %
     - fast_cold 20 MHz, tone at fref/5 (-1.49 to -0.95 % over the eight
       points)
     - met
   * - tap_thd
     - at most 1 %
     - 0.94 %
     - slow_hot 20 MHz, tone at fref/5 (0.53 to 0.94 % over the eight
       points)
     - met
   * - band_bottoms
     - within +-3 %
     - -0.41 %
     - fast_cold 13.1 MHz from the low rail (-0.41, -0.23 and -0.09 % at 13.1,
       8.3 and 5.3 MHz)
     - met
   * - band_tops
     - within +-3 %
     - +0.11 %
     - slow_hot 13 MHz from the high rail (+0.11, +0.03 and +0.03 % at 13, 8.2
       and 5.2 MHz)
     - met

Rows marked as missed are open and listed, with their reasons, in
``signoff/pending``. The corners are typ (tt, 3.3 V, 27 C), slow_hot (ss,
3.0 V, 105 C), slow_cold (ss, 3.0 V, -20 C) and fast_cold (ff, 3.6 V, -20 C),
with the passive corners of the same side.

The clean-clone run on commit 3b05b66, before the trim search took up to ten
points, gave the same figure for every row but the stretch row
``lock_40mhz``, whose search had not converged after seven points.

The ``dr`` bench prints the peak signal at so and the noise beside each
dynamic range, with the tap current's gain and THD at the same amplitude,
all with a tone at fref/5. They are listed below for the same run.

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
     - 154
     - 60.3
     - 65.1
     - -1.10
     - 0.90
   * - typ 20 MHz
     - 1461
     - 125
     - 116
     - 57.6
     - -1.39
     - 0.92
   * - slow_hot 5 MHz
     - 2418
     - 179
     - 66.6
     - 65.6
     - -1.19
     - 0.53
   * - slow_hot 20 MHz
     - 2418
     - 184
     - 130
     - 60.0
     - -1.44
     - 0.94
   * - slow_cold 5 MHz
     - 1948
     - 144
     - 54.2
     - 65.5
     - -0.95
     - 0.86
   * - slow_cold 20 MHz
     - 1461
     - 113
     - 105
     - 57.7
     - -1.23
     - 0.94
   * - fast_cold 5 MHz
     - 1096
     - 107
     - 56.7
     - 62.5
     - -1.13
     - 0.82
   * - fast_cold 20 MHz
     - 1019
     - 96
     - 106
     - 56.1
     - -1.49
     - 0.90
   * - typ 13.1 MHz
     - 822
     - 93
     - 113
     - 55.3
     - -1.83
     - 1.05
   * - slow_hot 13.1 MHz
     - 1265
     - 130
     - 128
     - 57.2
     - -1.77
     - 1.03
   * - slow_cold 13.1 MHz
     - 764
     - 79
     - 102
     - 54.8
     - -1.62
     - 0.97
   * - fast_cold 13.1 MHz
     - 573
     - 70
     - 103
     - 53.6
     - -1.96
     - 1.04

The tap rows are judged at 5 and 20 MHz. At 13.1 MHz, the bottom of band 3,
the tap THD reads up to 1.05 % at typ, because the input current there
carries 1.11 %. The noise targets of the plan (at most 97 uV at so) are met
at 5 MHz only. The split of the noise by block was measured on the schematic
of commit 416ad50 and not again on the extracted core. There, at fast_cold
and 20 MHz, the slave section gave 78.5 uV, ``sig_input`` 60.7 uV, the slave
converter 37.6 uV and the tap dummy 26.2 uV. The swing at 1 % THD (96 to
184 mV at 20 MHz) stays below the plan's 155 mV at every corner but
slow_hot, because the class-A input stage reaches 1 % first.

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
       AC with vctrl held, and run 11 us. Runs from a rail run 34 us. Below
       6 MHz a run from a rail lasts 41 us, and sig_in carries a probe tone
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
     - Input amplitude for 1 % THD at so with a tone at fref/5, and .noise
       at so from 100 kHz to fref with vctrl held hard. At that amplitude
       the tap current at sig_out is read against the current into si, the
       sum of the drain currents of ``sig_input``'s four output copies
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
   * - bands
     - Master's 90-degree frequency in each band with vctrl held at 0 V and
       at vdd, and Itune at either rail
     - design run only (``make bands``)
   * - bias_startup
     - Constant-gm core from a supply ramp
     - design run only
   * - sig_input
     - ``sig_input`` alone with its output held at the replica level,
       THD of its output current at a given peak current
     - design run only
   * - core_caps
     - Command bench. Sums every wiring capacitor on mi, si, mo, so and
       the two lp nodes in the extracted netlist of ``section_core``
     - mo_diff_ff, mi_diff_ff, lp_diff_ff and each node's total

Every bench takes its band code from fref by the band table of section 3.3,
written once in ``benches/band.inc``. The trim searches of the ``loop``,
``loopgain``, ``pair``, ``flat`` and ``dr`` benches void their run when they
have not converged, so a section held at its floor or its clamp gives no
figure.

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

The figures of sections 4 and 6 come from one clean clone of commit 48c918f,
on which the CI script ran the unit tests, drew the layout and ran both
sign-off configurations on 8 cores with an empty HOME. The CPU time of each
row below is the sum of the wall times of its runs, each on one core, read
from the run folders' file times.

.. list-table::
   :header-rows: 1
   :widths: 50 12 18 20

   * - Rows
     - Runs
     - Core-minutes
     - Longest run
   * - tracking
     - 40
     - 95.3
     - 4.1 min
   * - lock_time, function, delay_ripple, power, function_typ
     - 16
     - 95.1
     - 9.6 min
   * - dynamic_range, dynamic_range_band3_bottom, tap_gain, tap_thd
     - 12
     - 33.1
     - 3.7 min
   * - band_bottoms, band_tops
     - 6
     - 28.4
     - 7.5 min
   * - startup
     - 4
     - 26.7
     - 8.3 min
   * - pair_mismatch
     - 40
     - 21.4
     - 0.7 min
   * - gain_flatness
     - 40
     - 18.2
     - 0.5 min
   * - loop_phase_margin
     - 8
     - 17.6
     - 2.6 min
   * - tracking_harmonics
     - 8
     - 15.7
     - 2.9 min
   * - detector_zero
     - 12
     - 5.2
     - 0.8 min
   * - lock_40mhz
     - 1
     - 4.8
     - 4.8 min
   * - pair_layout (``section_core.toml``)
     - 6
     - 3.2
     - 0.6 min
   * - follower_phase_margin
     - 4
     - 0.2
     - 0.1 min
   * - core_mo_so, core_mi_si
     - 4
     - 0.0
     - 0.0 min

The rows took 365 core-minutes and the two planted faults 8.2 more. The spec
check of the whole circuit took 47.1 minutes of wall time, DRC, LVS and
extraction of the drawn core 12 s, the two planted faults 101 s, and the
whole CI script 50.0 minutes. The clean-clone run on commit 3b05b66, with
the same circuits and benches, took 325 core-minutes for its rows and
44.5 minutes in all. The converged search of ``lock_40mhz`` adds 4.5
core-minutes, and the other groups of rows took 3 to 19 % longer, which is
this machine's spread from run to run. This machine is slower per core than
the one of the run on commit d0dd1d7, which gave 129 core-minutes for the
rows: the 12 ``multiplier`` runs of ``detector_zero``, whose circuit did not
change, took 5.2 against 2.3 core-minutes. The budget with the extracted
core is 520 core-minutes and the aim 30 minutes. At this speed a CI machine
with 2 cores would need about 190 minutes and one with 3 cores about
126 minutes, both beyond CI's 120, and one with 4 cores about 95 minutes,
so the CI time on fewer than 4 cores is listed in
``signoff/pending``. The reference harmonics were not varied beyond the worst
phases of the own row ``tracking_harmonics``.

5.2 Design runs outside CI
--------------------------

The crossings of the corner ranges, the band ranges of section 3.3, the
contribution tables and the step check of the loop are make targets. The
crossings rerun each block's shortest bench with the kit's corner libraries,
temperature and supply exchanged by ``tools/crossing.py``. They were run
again by ``make crossings`` on commit 3b05b66, after the converter's floor
changed, with the extracted core wherever a bench includes it. Their figures
are kept in ``doc/results/crossings.txt`` and summarised in the table below.
The contribution tables were last made on the schematic of commit 416ad50
and not again on the drawn core or after the floor change (contribution
document, section 1).

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Figures at the four crossings
   * - pair (5 MHz)
     - pair_err_pct -0.063 to -0.049 % (nominal)
   * - multiplier
     - zero_err_pct 0.026 to 0.041 %, Km 0.93 to 1.13 V/rad, ports switched
       at 437 to 479 mV
   * - integrator
     - gm 6.5 to 7.4 uS, fu 97 to 108 kHz, offset 0.26 to 0.49 mV, DC gain
       67 to 71 dB
   * - follower
     - phase margin 83.6 to 102.1 degrees, gain margin 15.4 to 23.5 dB
   * - refpath
     - mi 58 to 71 mV at 20 MHz, 3rd at -47.9 dBc or lower at mi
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
runs of the clean-clone sign-off run on commit 3b05b66 (extracted core), with
``RUNS`` set to that clone's run folder.

.. image:: plots/lock_typ.png

6 Layout
========

6.1 Drawn core
--------------

The drawn cell ``section_core`` holds both all-pass sections, their band
banks with the switches, and the two tap dummies (80 devices after parallel
halves are merged). ``section_pair`` instances it and keeps the converters,
the floor bias, the slave's replica preamps and the tap load as schematic.
The layout is drawn from the kit's PCells by ``layout/section_core.py`` with
``layout/rows.py`` and ``layout/bank.py``, built by ``make gds`` into
``build/gds/section_core.gds``, and is never committed. It measures 272.6 by
281.1 um (0.077 mm2).

.. image:: plots/section_core_layout.png

The device rows lie at the bottom, PMOS over NMOS. Every device is split into
two halves, and the four halves of a master and slave pair are placed master,
slave, slave, master along their row. The master's halves are wired upwards
into a channel of their own and the slave's downwards into another, and each
side joins its PMOS and NMOS channels at its own end of the cell, so no
channel carries both sections. Grounded Metal2 columns stand between the
halves, and the tap track is the outermost track of each channel, between
shields. Each PMOS whose well sits on its source has a well of its own for
every half. The master's and the slave's wires in the rows are therefore not
mirror images of each other, as the plan had them, because two mirror-image
channels would run side by side. Their capacitances were matched instead by
extraction, with three NMOS track lengths set for it, to 0.1 fF on mi, si,
mo and so (section 6.2). The glue between rows and banks and the banks
themselves are mirror images, apart from the node buses and the bottom-plate
buses, which lie at two heights because two full-width buses cannot share one.

The banks lie above the rows, in one array of 15 um units with a ring of
dummy units. Each of the eight columns belongs to one section, in the order
master, slave, slave, master, slave, master, master, slave from the left, so
that every capacitor's master and slave units share a centroid within
3.3 um, and the slave's columns are the master's mirror image. A vdd
TopMetal1 and Metal5 strip lies in every gap between a master and a slave
column. The array is shown below from the top row, with the master's units
in lower case, the slave's in upper case and spare units as s (Cf f, Ca a,
Cb b, Cc c). The switches sit on each side of the array, the master's on the
right.

::

    c B A c C a b C
    a C B c C b c A
    b C A s S a c B
    c C C b B c c C
    f F F s S f f F
    c C C b B c c C
    b C A s S a c B
    a C B c C b c A
    c B A c C a b C

The checks of the drawn cell are those of ``signoff/section_core.toml``,
listed below with their results in the clean-clone run of the CI script on
commit 48c918f.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - DRC
     - No violation in the kit's KLayout deck (antenna and density rules not
       run)
   * - LVS
     - 80 devices and 18 ports match (Magic and Netgen)
   * - Extraction
     - Capacitance only, 3736 fF of wiring
   * - pair_layout
     - -0.056 to +0.100 % over typ, slow_hot and fast_cold at 5 and 20 MHz,
       within +-0.3 %
   * - Planted fault
     - One slave band-3 unit with its bottom plate left floating is caught by
       pair_layout at +2.6 to +16.5 %

The row ``pair_layout`` runs the ``pair`` bench on the extracted core with no
mismatch and holds it to the 0.3 % systematic line of the tracking budget.

6.2 Extracted capacitance
-------------------------

The table gives the wiring capacitance of each port pair of the extracted
netlist, summed over every capacitor on the node, as printed by the
``core_caps`` bench. The rows ``core_mo_so`` and ``core_mi_si`` hold the
differences of mo and so and of mi and si to 4 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Node
     - Master
     - Slave
     - Difference
   * - mi, si
     - 86.74 fF
     - 86.64 fF
     - 0.10 fF
   * - mo, so
     - 111.3 fF
     - 111.4 fF
     - 0.06 fF
   * - lp (capacitor node)
     - 344.2 fF
     - 344.4 fF
     - 0.15 fF

The capacitance between any master net and any slave net is 0.32 fF in all,
read from the same netlist. Both sections run at fref, so each such capacitor
brings the master's signal into the slave at the frequency where its phase
is read (failure note 8.1).

6.3 Figures on the extracted core
---------------------------------

The tracking error at typ is given below for the extracted core beside two
schematics. The extracted figures are those of the clean-clone run on commit
48c918f, except the nominal runs from the trim point, which are ``signoff
sim`` design runs of the ``loop`` bench on the same core. The schematic of the
core as it now stands has no wiring and 3 units of band-3 capacitor. Its
figures come from ``signoff sim --schematic`` design runs on the same circuit
files. The schematic design of commit 416ad50 had 1.71 pF, estimated wire
loads and the former floor of 10.2 uA. Its figures come from the clean-clone
run on that commit, where the nominal ones are those of the run from the low
rail (row ``function``, which on the extracted core reads -0.11 and +0.06 %
as well).
The kit draws mismatch in netlist order and the extracted core has its
devices in halves and fingers, so a sample number picks other draws in each
netlist, and only the spread compares.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Point
     - Extracted core
     - Schematic, no wiring
     - Schematic design (416ad50)
   * - 5 MHz, nominal
     - -0.11 %
     - -0.02 %
     - +0.04 %
   * - 5 MHz, five samples
     - -0.86 to +0.36 %, sigma 0.52 %
     - -1.71 to +0.44 %, sigma 1.01 %
     - -0.91 to +0.76 %, sigma 0.61 %
   * - 20 MHz, nominal
     - +0.06 %
     - -0.09 %
     - -0.08 %
   * - 20 MHz, five samples
     - -1.05 to +0.34 %, sigma 0.65 %
     - -3.28 to +1.29 %, sigma 1.86 %
     - -1.24 to +0.89 %, sigma 0.86 %
   * - Trim point at 20 MHz
     - 1.342 V
     - 1.125 V
     - 1.276 V

The schematic with no wiring has 0.7 pF less on each capacitor node in band 3,
so it locks at a lower tuning voltage and overdrive, where the core's
mismatch counts for more. It misses the tracking row at 20 MHz with one sample
and is not the design point. The extracted core is back at the Itune of the
design point of 416ad50, and its spread is that of the schematic design. Its
trim point lies 66 mV higher, because Mc now carries the part of Itune that
the former floor carried.

On the extracted core, ``gain_flatness`` is at most 0.20 dB (fast_cold,
20 MHz, sample 5), against 0.32 dB on the schematic design, and
``dynamic_range`` is 56.1 dB at its worst (fast_cold, 20 MHz), against
55.5 dB, both in the clean-clone run on commit 48c918f (section 4).

7 Model
=======

The Python model of tracking error, control ripple and slave noise is not
built yet, so the row ``model_agreement`` is open.
