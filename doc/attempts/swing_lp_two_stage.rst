swing_lp, attempt 1: two-stage low-power read pulse (kept)
==========================================================

The low-power read pulse is two inv_1 stages of the replica chain (SLOW_READ_PULSE of 2 in rtl/hl_ctrl.sv).

.. list-table::
   :header-rows: 1

   * - Run
     - Swing at ss_cold, 1.2 V
     - Split at ff_hot, 1.2 V
   * - schematics, first sign-off of the macro
     - 678 mV
     - 215 mV
   * - array, precharge, sense amplifier and output latch extracted, CI run of commit af6e8cf
     - 704 mV
     - 218 mV

The swing misses the 600 mV limit at ss_cold, and the split at ff_hot is the smallest of the low-power corners.
