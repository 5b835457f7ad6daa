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
     - Signal to delay, same input stage as ref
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

The converter turns vtune into 2 Itune = Kc (vtune - Vtc)^2 through an NMOS and
passes it through a replica of two core PMOS at twice their width, which sets
v2n. Every core branch then rests at Itune and

    w0 = 1/(RC) = 4 sqrt(K Kc) (vtune - Vtc) / C,

linear in vtune. A 5 uA floor keeps the stack alive at the low rail. At the
high rail a follower holds v2n at a replica of the core's NMOS mirror, so V2
stops where the core would leave saturation at any supply and corner.

3.3 Bands
---------

The capacitor is switched in three bands by PMOS switches on the bottom plates,
inside each section. A bench or a user selects the band from fref as below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 30

   * - Band
     - band1, band0
     - C, typical
     - fref
   * - 2
     - 1, 0
     - 2.1 pF
     - 12.5 MHz and above
   * - 1
     - 0, 1
     - 3.4 pF
     - 7.8 to 12.5 MHz
   * - 0
     - 0, 0
     - 5.4 pF
     - below 7.8 MHz

The capacitances include about 0.45 pF of core gates.

3.4 Detector and loop
---------------------

The input stage of each section, ``ref_input``, is an NMOS pair driven from
a fixed capacitive divider of the pad (one fifth). Its tail copies Itune from
the section's replica, so its transconductance follows sqrt(K Itune) like the
section's own 1/R, and mi and si carry about 20 mV peak at every tuning point.
Each of mi
and mo feeds a preamp that amplifies the node against its own copy low-passed
near 1 MHz, with a gain of about 15. The preamps drive two Gilbert cells with x
and y interchanged, whose summed output is filtered by the rppd loads, a 1 pF
capacitor and the integrator input, with a pole near 700 kHz. A folded-cascode
OTA with rppd degeneration integrates it on 10 pF (fu about 200 kHz at typical)
into vctrl. A two-stage Miller follower inside the loop drives vtune.

RESULTS_SECTIONS
