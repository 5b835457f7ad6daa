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
committed as generated. They must be made again after every resizing.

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
