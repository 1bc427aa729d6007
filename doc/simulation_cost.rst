Simulation cost
===============

The macro netlist holds about 4,200 MOSFETs (2,048 in the array) and gives ngspice about 22,800 equations,
because every kit device brings its internal drain, source and body nodes. One ngspice run of the read bench
(four 10 ns cycles at 1.8 V, tt) was timed on one thread on an otherwise idle machine:

.. list-table::
   :header-rows: 1

   * - Step
     - Sparse 1.3
     - KLU
   * - subcircuit expansion and parsing
     - 17 s
     - 16 s
   * - transient, four cycles
     - 109 s
     - 59 s
   * - whole run
     - 123 s
     - 72 s

A macro clock cycle therefore costs about 14 s with KLU, against the 40 s that the sign-off time allows, and
every simulation runs with KLU (the configuration's spice options). Memory follows the number of kit
transistors, at close to 1 MB each. A macro run took 3.1 GB with only the array extracted, 3.4 GB with the
precharge, sense amplifier and output latch extracted as well, and 5.3 GB with every block extracted, because
the drawn decoder and write driver split their wide devices into about 1,400 fingers. Sign-off therefore runs
the macro's configuration six at a time (``-j 6``) and the drawn blocks' configuration, whose checkerboard
simulates every block extracted, four at a time (``-j 4``), to stay within 24 GB.

In the sign-off run, six at a time on eight cores, the macro benches took 56 to 64 s for the write bench (three
cycles), 76 to 102 s for the read benches (four cycles), 155 to 183 s for the checkerboard (eight cycles) and
49 s for the standby bench. A write-margin sample takes about 22 s and an offset sample about 1 s.

The operating point of the whole macro did not converge within 15 minutes, so the macro benches start from
their preloaded cells with uic. A .dc sweep of the write-margin bench needed gmin stepping at every point, so
that bench ramps the word line in a transient instead.

Cost on the extracted array
---------------------------

The extracted array adds about 7,900 capacitors to the macro netlist, and a macro bench now takes about 1.4
times as long as on the schematic array: read_fast at ss_cold, 1.62 V ran for 128 s on one thread (commit
75cf3d7), the checkerboard at ff_hot, 1.98 V for 266 s (commit 64b0ffe), and the march at tt, 1.8 V for
1,153 s.

Four changes were tried to bring the whole CI run within 180 CPU-minutes:

* The write-margin bench now steps the word line to half the supply and ramps it from there, with a 5 ns
  output step, and its analysis fell from 40.6 to 10.1 s a sample. ngspice still needs 16 to 21 s to set up
  the 2,900 devices of the bench with mismatch, so a sample takes about 26 s, and the 150 samples of the
  write-margin row take about 65 CPU-minutes.
* The offset bench stops its search at 1 mV, starts the read closer to the SE edge and loads SE with the
  other amplifiers' release stages only. A sample fell from about 21 to about 7.6 CPU-s, and the 450 samples
  of the offset rows take about 57 CPU-minutes.
* Each run was ended at the clock edge of its last idle cycle, once every sample is taken. The read bench at
  tt, 1.8 V kept every figure to the last digit and took 9 % fewer timepoints, but 113 s against 109 s, because
  the timepoints left out are quiet ones and ngspice bypasses the devices that do not move there. The change
  was not kept.
* Looser solver settings were measured and not adopted. vntol = 1e-4 with abstol = 1e-10 made the checkerboard
  at ff_hot, 1.98 V only 2.5 % faster, and a maximum step of a twentieth of the cycle made read_fast 8 % faster
  but moved its split by 18 mV.

The model bench runs once at each corner at 1.2 and 1.62 V, ten times in all. Each run simulates the
controller's path, the decoder, a column, the amplifier at three splits, eight amplifiers under mismatch and
48 cells under mismatch at two supplies, then the macro's read cut to one idle cycle and the read, and took
2.5 to 3.8 CPU-minutes on the branch that built it. Its planted fault reruns the leakage-tail row, one more run
at ff_hot. The logic bench takes about 14 CPU-seconds in Icarus, and the flow bench about 3 CPU-minutes for
both modes.

The CPU time of the CI run is printed at its end and recorded in the README.

Solver settings against a tight run
-----------------------------------

The macro benches integrate with gear at ngspice's default tolerances. The read bench at tt, 1.8 V (fast mode,
extracted array, periphery on its schematic, commit aebc030) was run once more with each setting below, on one
thread, with the deck that signoff wrote for it.

.. list-table::
   :header-rows: 1

   * - Setting
     - access_ns
     - split_mv
     - swing_mv
     - read_pj
     - CPU time
   * - gear, reltol 1e-4 (reference)
     - 2.516
     - 415.9
     - 416.9
     - 7.080
     - 224 s
   * - trap, reltol 1e-4
     - 2.513
     - 411.3
     - 412.1
     - 7.087
     - 177 s
   * - gear, default tolerances (the benches)
     - 2.564
     - 441.2
     - 443.1
     - 7.158
     - 137 s
   * - gear, reltol 2e-3
     - 2.594
     - 475.8
     - 479.0
     - 7.291
     - 121 s
   * - trap, default tolerances
     - 2.669
     - 510.7
     - 514.9
     - 7.315
     - 138 s

The last three rows ran five at a time on eight cores, the first two two at a time, so their CPU times are
comparable only within each group. At the default tolerances gear reads the access time 2 % long and the
swing 6 % high against the reference, both on the safe side of their limits, and the split 6 % high, which
the split-over-sigma goals hold with a wide margin. trap at the same tolerances errs three to four times as
far, and a looser reltol moves the figures further for 12 % less time, so neither was adopted.
