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
committed as generated. They must be made again after every resizing. The five
tables below were made by ``make -B tables`` on the circuits of commit
416ad50. The section tables list master and slave devices apart, so their
total is the pair's own sigma. They take in the prefilter, sig_input and the
bias block besides the section pair, because the bias block's copies feed
each converter's reference.

The tables were not made again on the drawn core, nor after the converter's
floor was cut to two thirds of its current (failure note 9.1). XMNf kept its
area and overdrive, so its share, 0.049 % a device at fast_cold and 5 MHz in
the table below, is expected to fall by about a third, while Mc now carries
more of Itune. That is an estimate from the sizes, not a table. The pair's
sigma over the fixed-seed samples of the last clean-clone run, row
``pair_mismatch`` in section 4 of the datasheet, stands in for it.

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

2.3 Slow_cold, 20 MHz
---------------------

This table was added when the clean-clone run on commit 547a6d0 gave 1.3 %
sigma at slow_cold, where the headroom clamp then conducted at the lock
point (failure note 7.12). On that circuit it gave 1.15 % in all, with the
converters at 0.64 % each and the bias block at 0.33 %.

.. include:: contributions/pair_slow_cold_20mhz.txt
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

The sums are compared with the plan's lines in the table below. The samples
column gives the pair's sigma over the five fixed-seed samples of the
clean-clone run on commit 416ad50, at the same point. A sigma from five
samples is itself uncertain by about a third.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Term
     - Table, % sigma
     - Line, % sigma
     - Samples
   * - Core, pair, fast_cold 5 MHz
     - 0.85
     - 0.9
     -
   * - Converter and V2 replica, pair, fast_cold 5 MHz
     - 0.19
     - 0.2
     -
   * - Whole pair, fast_cold 5 MHz
     - 0.87
     -
     - 0.38 %
   * - Core, pair, typ 20 MHz
     - 0.59
     - 0.9
     -
   * - Converter and V2 replica, pair, typ 20 MHz
     - 0.17
     - 0.2
     -
   * - Whole pair, typ 20 MHz
     - 0.62
     -
     - 0.42 %
   * - Whole pair, slow_cold 20 MHz
     - 0.69
     -
     - 0.33 %
   * - Detector, fast_cold 5 MHz
     - 0.24
     - 0.4
     - nominal zero 0.038 %
   * - Detector, typ 20 MHz
     - 0.35
     - 0.4
     - nominal zero 0.029 %

The core's term sits just inside its line at fast_cold, where the core's PMOS
at 95 % of their area raised it from 0.83 to 0.85 %. The largest single
shares in the core are still the NMOS mirrors XMN2a, XMN3a and XMNdb (0.25 to
0.26 % each at fast_cold) and XM2b (0.22 %). The converter's term stays
inside its line with the replica at half current, because the replica kept
its area, and its largest shares are Mc and the four replica devices
(0.057 % a device). At slow_cold the clamp, its replica and the reference
copies no longer lead, since they were redrawn at four to sixteen times their
area (failure note 7.12). In the detector the preamps' tail mirrors XMN_ib
now take 0.12 % each at typ and 20 MHz, because each preamp's tail is four
times its 5.5 uA reference, and the eight upper quad devices of the
multiplier share about 0.28 %.
