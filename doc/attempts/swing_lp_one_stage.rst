swing_lp, attempt 2: one-stage low-power read pulse (not kept)
==============================================================

The low-power read pulse was taken from the first chain stage through an inverting input of the read-stop
gate, on the schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Swing at ss_cold, 1.2 V
     - Split at ff_hot, 1.2 V
   * - schematics
     - 422 mV
     - 47 mV

The swing meets 600 mV, but the split at ff_hot falls to 47 mV, about six offset sigmas, which leaves the
split-over-sigma goal no margin.
