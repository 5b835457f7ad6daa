================================================
hueco-bias mismatch contribution tables
================================================

1 Method
========

Each table gives every device's share of one error figure. A copy of the
netlist is made in which every subcircuit instance has its own definition,
so that a master device and its twin in the slave are told apart. The bench
is then rerun once per device with 1 mV in series with that device's gate,
and the change of the figure is multiplied by the device's sigma Vt from the
PDK (4.5 mV um / sqrt(WL) for sg13_hv_pmos and 7.0 mV um / sqrt(WL) for
sg13_hv_nmos). The shares are summed in quadrature for each instance. Only
the threshold term of the PDK's mismatch model is counted, so the mobility
term and the mismatch of rppd and cap_cmim are not in the tables.

The tables are written by ``make tables`` (``tools/contribution.py``), from
nominal schematic runs of the ``pair`` and ``multiplier`` benches, and are
committed as generated. They must be made again after every resizing. The four
tables below were made in one ``make -B -j2 tables`` run on commit c377d28.
The section tables list master and slave devices apart, so their total is the
pair's own sigma.

At that commit the ``pair`` bench kept the phases to six digits, which
resolves ``pair_err_pct`` to about 0.001 %, so every "per mV" entry of the
section tables is rounded to about 0.001 %/mV (failure note 6.7). That is
below 1 % of the largest entries. The bench now keeps the phases to about
1e-7 %, and the tables have not been made again with it. After the tables
were made, the preamps were changed to take their reference from their own
input (failure note 6.9). Their devices carry 0.06 % of the detector's
0.30 % at typ and 20 MHz and less in the section tables, and the tables were
not made again for that change either.

2 Section pair
==============

The figure is ``pair_err_pct``, the slave's 90-degree frequency against the
master's at the same vtune, in percent. The master is trimmed once, and every
rerun holds vctrl at that trim point. The plan's lines are 0.9 % sigma for
the core's copies and mirrors and 0.2 % for the converter and V2 replica, at
fast_cold.

2.1 Fast_cold, 5 MHz
--------------------

.. include:: contributions/pair_fast_cold_5mhz.txt
   :literal:

2.2 Typ, 20 MHz
---------------

.. include:: contributions/pair_typ_20mhz.txt
   :literal:

3 Detector
==========

The figure is ``zero_err_pct``, the detector's zero with ports exactly
90 degrees apart, referred through Km as a frequency error in percent. The
plan's line is 0.4 % sigma (quads 0.28, preamp poles 0.2, loads and
integrator 0.15). The pole mismatch of the preamps comes from rppd and
cap_cmim and is not in these tables.

3.1 Fast_cold, 5 MHz
--------------------

.. include:: contributions/detector_fast_cold_5mhz.txt
   :literal:

3.2 Typ, 20 MHz
---------------

.. include:: contributions/detector_typ_20mhz.txt
   :literal:

4 Summary
=========

The sums are compared with the plan's lines in the table below. The sample
sigmas are those of the rows ``pair_mismatch`` and ``detector_zero``
(five fixed-seed samples for the pair, the nominal zero for the detector) in
the clean-clone run on commit 47de8b9, whose circuits are those of the
tables. A sigma from five samples is itself uncertain by about a third.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Term
     - Table, % sigma
     - Line, % sigma
     - Samples
   * - Core, pair, fast_cold 5 MHz
     - 0.83
     - 0.9
     - 0.89 % sigma for the whole pair
   * - Converter and V2 replica, pair, fast_cold 5 MHz
     - 0.37
     - 0.2
     -
   * - Whole pair, fast_cold 5 MHz
     - 0.91
     -
     - 0.89 %
   * - Core, pair, typ 20 MHz
     - 0.54
     - 0.9
     -
   * - Converter and V2 replica, pair, typ 20 MHz
     - 0.26
     - 0.2
     -
   * - Whole pair, typ 20 MHz
     - 0.60
     -
     - 0.63 %
   * - Detector, fast_cold 5 MHz
     - 0.26
     - 0.4
     - nominal zero 0.016 %
   * - Detector, typ 20 MHz
     - 0.30
     - 0.4
     - nominal zero 0.034 %

The core's term sits just inside its line at fast_cold, so these tables do
not yet call for per-chip band calibration. The converter's term is above
its line at both points. Its largest shares are not Mc or the V2 replica but
the floor chain: XMPf (2/4 um, 0.17 % each side at fast_cold), XMNfl (2/16,
0.13 %) and the reference mirror XMPi (8/4, 0.08 %). At fast_cold and 5 MHz
the floor of 17.5 uA is a large part of the converter's current, so its
mismatch goes nearly straight into Itune. Drawing that chain at sixteen times the
area would bring the converter's term near 0.2 % and the pair to about
0.86 % at fast_cold. It has not been done, because the floor also sets the
lock from the low rail at slow_hot, whose margin (34.9 us against 40 us) must
be measured again with it. The largest single shares in the core are the
NMOS mirrors XMN2a, XMN3a and XMNdb (0.25 % each at fast_cold) and XM2b
(0.21 %). In the detector the eight upper quad devices of the multiplier
share about 0.27 % at typ and 20 MHz, and the integrator's mirror 0.10 %.
