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
tables below were made by ``make -B tables`` on the circuits of commit
f9bc025. The section tables list master and slave devices apart, so their
total is the pair's own sigma. They take in the prefilter, sig_input and the
bias block besides the section pair, because the bias block's copies feed
each converter's reference.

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

The sums are compared with the plan's lines in the table below. The pair's
sample sigma comes from five fixed-seed samples of the ``pair`` bench at
fast_cold and 5 MHz, run by ``signoff sim`` on the same circuits. The
clean-clone run on commit cbd5b3d, which adds only the ``acquisition`` block
outside the pair, gave the same 0.86 %. A sigma from
five samples is itself uncertain by about a third.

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
     -
   * - Converter and V2 replica, pair, fast_cold 5 MHz
     - 0.19
     - 0.2
     -
   * - Whole pair, fast_cold 5 MHz
     - 0.85
     -
     - 0.86 %
   * - Core, pair, typ 20 MHz
     - 0.54
     - 0.9
     -
   * - Converter and V2 replica, pair, typ 20 MHz
     - 0.16
     - 0.2
     -
   * - Whole pair, typ 20 MHz
     - 0.57
     -
     -
   * - Detector, fast_cold 5 MHz
     - 0.26
     - 0.4
     - nominal zero 0.044 %
   * - Detector, typ 20 MHz
     - 0.29
     - 0.4
     - nominal zero 0.033 %

The core's term sits just inside its line at fast_cold, so these tables do
not yet call for per-chip band calibration. The largest single shares in the
core are the NMOS mirrors XMN2a, XMN3a and XMNdb (0.25 % each at fast_cold)
and XM2b (0.21 %). The converter's term is now inside its line. Until commit
f9bc025 each converter made its floor from its own reference, and the floor
devices with the bias block's two reference copies took about 0.47 % at
fast_cold and 5 MHz (failure note 3.7). The floor devices now share one gate
line, and the largest converter shares are Mc and the V2 replica (0.06 % a
device). In the detector the eight upper quad devices of the multiplier
share about 0.26 % at typ and 20 MHz, and the integrator 0.10 %.
