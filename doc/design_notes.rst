Design notes
============

These notes keep the figures that the design rests on and every design failure met so far, each with its cause and fix. A figure names the run that made it. "Schematic" means the xschem netlists of the leaf cells with their estimated wire loads; no layout is drawn yet.

Calibration run time
--------------------

One calsim run at typ (the whole circuit, cal_sar in d_cosim, kit standard cells at every bridge) takes 55 s of wall time and 31,341 time points, from ``signoff sim signoff/quolna.toml calsim --corner typ --samples 0`` with two other ngspice runs on the machine. The 20 mismatch samples at slow_cold took 5 min 14 s on five cores (``signoff sim signoff/quolna.toml calsim --corner slow_cold --samples 20 -j 5``). The calibration runs at a 100 ps maximum step, and the time step falls below a picosecond only inside the 3 ns burst.

Calibration at the four corners
-------------------------------

From ``signoff sim signoff/quolna.toml calsim --corner CORNER --samples 0``, schematic, with 10 pF on the iref pin:

.. list-table::
   :header-rows: 1

   * - corner
     - final code
     - cycles
     - power (mW)
     - replica error (%)
     - bench reference (mA)
   * - typ
     - CALSIM_TYP_CODE
     - 27
     - CALSIM_TYP_POWER
     - CALSIM_TYP_ERR
     - 1.958
   * - slow_cold
     - 12
     - 27
     - 8.69
     - 0.53
     - 1.940
   * - slow_hot
     - 13
     - 27
     - 8.57
     - 0.12
     - 1.938
   * - fast_cold
     - 2
     - 27
     - 12.01
     - 0.90
     - 1.974

Over 20 mismatch samples at slow_cold the replica error lies between 0.009% and 1.47% and the final code between 2 and 21 (``signoff sim signoff/quolna.toml calsim --corner slow_cold --samples 20 -j 5``).
