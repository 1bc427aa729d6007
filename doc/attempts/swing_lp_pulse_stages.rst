swing_lp, attempt 3: pulses between one and two stages (not kept)
=================================================================

Two pulses between the first two were run with the array, precharge, sense amplifier and output latch
extracted (``signoff sim signoff/hoard_latch.toml read_lp --corner ss_cold,ff_hot --at vdd=1.2``, scratch
branches of commit 9142f24).

.. list-table::
   :header-rows: 1

   * - Pulse
     - Swing at ss_cold, 1.2 V
     - Split at ff_hot, 1.2 V
   * - two stages drawn as inv_4
     - 704 mV
     - 274 mV
   * - one stage through an inverting input of an or4bb_1, with two inv_1 loads on it
     - 702.5 mV
     - 218 mV

Neither moved the swing at ss_cold. The swing at ss_cold and the split at ff_hot are both set by a gate-delay
pulse, whose ratio to the read buffers' current changes with the corner at 1.2 V, so meeting both needs a
pulse ended by a replica bitline (doc/design_notes.rst, Low-power bitline swing at ss_cold).
