Simulation cost
===============

CI must finish within 180 CPU-minutes and 45 minutes on 8 cores, so that a 2-core machine still finishes
within CI's 120 minutes. Every simulation runs on one thread with KLU (the configurations' spice options).
Memory follows the number of kit transistors, at close to 1 MB each, because every instance of a kit
subcircuit carries its own model with mismatch, and set-up time follows the same count.

The whole macro holds about 4,200 MOSFETs on its schematics, 2,048 of them in the array. The first drawings of
the decoder and write driver held 2,084 and 66 devices against 474 and 20 on their schematics, and a macro run
with every block extracted took 5.3 GB. Redrawn with one to three fingers a device (413 and 36 devices), they
bring such a run to 3.6 GB (write bench at sf_cold, 1.2 V, commit d7c8fd7), and every macro bench now
simulates every block extracted. The operating point of the whole macro did not converge within 15 minutes, so
the macro benches start from their preloaded cells with uic.

The CI run of commit 127c249 took 5,913 s on 8 cores and 570.8 CPU-minutes, six simulations at a time: 993 s
for the six checkerboards of signoff/hl_array.toml and 4,742 s for the spec check of signoff/hoard_latch.toml,
with pytest beside them. Read from its run folders (the first to the last file of each run, so a run's wall
time beside five others), its macro runs took about 680 s a checkerboard, 1,690 s a march, 300 s a write,
266 s a fast read and 490 s a low-power read, 400 s the energy bench and 190 s a model run, and its samples
about 7 s an offset sample and 14 s a write-margin sample. That is over the 45 minutes and 180 CPU-minutes
that CI allows (signoff/pending). The figures of single runs below were measured on the commits that they
name, not on that one.

Cost of each bench
------------------

Each figure below is the CPU time of one ngspice run on one thread, measured on this machine while other
work ran on it, and names its commit, corner and source. "Macro configuration" is signoff/hoard_latch.toml,
which simulates the array, precharge, sense amplifier and output latch extracted and the decoder and
write driver on their schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
     - Memory
   * - write_margin, before
     - commit 58b1044, tt, 1.2 V, one sample, extracted array
     - 13.5 s, of which the transient 5.8 s
     - 2.4 GB
   * - write_margin
     - commit 196eea6, tt, 1.2 V, the same sample, bit cells and periphery on their schematics
     - 6.4 s, of which the transient 3.0 s
     - 1.5 GB
   * - write_margin
     - commit 196eea6, tt, 1.2 V, one sample, write drivers extracted
     - 12.3 s, of which the transient 5.9 s
     - 2.0 GB
   * - sa_offset, before
     - commit 58b1044, 150 samples, every corner at 1.2, 1.62 and 1.98 V
     - 3.6 s a sample, 8.3 transients
     - 0.3 GB
   * - sa_offset
     - commit dfd2ba8, the same samples
     - 3.3 s a sample, 7.3 transients
     - 0.3 GB
   * - leakage
     - commit 58b1044, ff_hot, 1.4 V, macro configuration
     - 55 s, of which the transient 48 s
     - 2.3 GB
   * - read_lp
     - commit 58b1044, tt, 1.2 V, macro configuration
     - 114 s, with signoff's extraction
     - 3.4 GB
   * - model
     - commit 58b1044, tt, 1.2 V, macro configuration
     - 108 s: path deck 31 s, macro read 54 s, offset run 17 s, leakage run 9 s
     - 3.4 GB

Write-margin bench
------------------

The bench ramps WL15 against the worst background, so its set-up is most of each sample's cost. It now
places only what reaches the written cells, their bitlines and the row grounds:

* Row 15 as 16 hl_bitcell instances, each with its own mismatch.
* Rows 0 to 14 as 240 cells cut to their two access devices and two read buffers. Their word lines stay
  low and their storage nodes do not move, so the nodes sit on the rails that the core holds them at, and
  the core would only hold them within microvolts against the access devices' leakage. A test
  (tests/test_write_margin_bench.py) holds the cut cell to hl_bitcell's devices, sizes and junctions.
* All 16 write drivers, from hl_write_driver.
* The 16 row drivers (hl_decoder_row) in the write state, with their predecoded selects and WDENB from
  bench drivers at the levels that a write of row 15 gives. The predecode reaches nothing here, and each
  row's word-line driver drives an open node, because the bench drives the word lines. The rows come from
  the decoder's schematic even where the decoder is extracted, because the extracted decoder is flat too.

This takes the bench from 2,980 devices to 1,882, and 2,618 with the write drivers extracted. The extracted
array is a flat netlist that cannot be cut, so the bit cells now come from their schematic. The write-margin
row asks for transistors, not for the extracted array.

The bench was compared with the one it replaces at 1.2 V, each through signoff with the same samples.
Mismatch draws follow device order, so single samples differ and only distributions compare.

.. list-table::
   :header-rows: 1

   * - Margin without mismatch
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - before, extracted array
     - 396.4 mV
     - 377.0 mV
     - 411.0 mV
     - 474.0 mV
     - 318.3 mV
   * - before, every block on its schematic
     - 399.1 mV
     - 381.5 mV
     - 412.5 mV
     - 477.6 mV
     - 319.5 mV
   * - this bench
     - 399.1 mV
     - 381.5 mV
     - 412.5 mV
     - 477.6 mV
     - 319.5 mV
   * - this bench, write drivers extracted
     - 395.9 mV
     -
     -
     -
     - 318.9 mV

.. list-table::
   :header-rows: 1

   * - 10 samples: mean, sigma, mean minus 3 sigma
     - tt
     - fs_hot
   * - before, extracted array
     - 394.9, 9.8, 365.4 mV
     - 314.9, 8.6, 289.0 mV
   * - this bench
     - 401.5, 7.5, 379.0 mV
     - 326.7, 9.0, 299.8 mV

On the schematics both benches give the same margin to within 4 µV at every corner, so the cuts change
nothing without mismatch. The extracted array reads 1.1 to 4.5 mV less, most at the cold corners. On a
ramp four times slower the difference at tt fell from 2.6 to 0.5 mV, so most of it is the lag that the
array's wire capacitance adds on the ramp. The bitline level before the ramp (low_line_mv) differs by up
to 1.2 mV, because the bench reads it at 5 ns while the start-up still rings. At tt both benches settle
to 29.37 mV by 10 ns.

The 10-sample means differ by 6.6 and 11.8 mV, which is more than their spread explains. Most of it is
the step that ngspice takes on the ramp, up to 2.2 ns or 13 mV of word line: a cell that loses stability
within a step is found flipped at the step's end, so flips cluster on a few time points that differ from
bench to bench. With a maximum step of 0.2 ns at fs_hot (30 samples from two seeds) the column-0 cell
read 313.8 mV before and 316.3 mV now on average, the 450 cells of columns 1 to 15 read 342.2 and
344.3 mV with sigmas within 0.7 mV, and the figure's mean was 309.9 and 314.1 mV. The coarse step also
reads the margin 2.2 to 3.3 mV high without mismatch and up to 11 mV high in single samples, while the
ramp's lag reads it about 15 mV low (414.2 mV at tt on the slower ramp), so the figure stays on the safe
side. The step is the bench's accuracy and was left as it was.

The whole row with this bench (commit f0fb637, 30 samples at each corner, bit cells and write drivers on
their schematics) gave a mean minus 3 sigma of 362.3 mV at tt, 344.6 at ss_cold, 379.0 at ff_hot, 438.1 at
sf_cold and 287.0 at fs_hot, the worst, against 286 mV at fs_hot with the extracted array in the CI run of
commit af4d98f. Its 150 samples took 16.3 CPU-minutes through signoff, two at a time.

Offset bench
------------

A sample is a search on the reading cell's drive, and each step is a transient of the read and the
amplifier's decision, about 0.6 CPU-s whatever the drive. The search first reads at zero drive for the
side, then reads outwards from 0.7 V on the reading cell, doubling the drive's square until the decision
turns, and bisects from there to the same 1 mV. Bisection of the whole range from the start spent up to
two reads at 1.62 and 1.98 V on splits of 100 to 500 mV. Over 150 samples (ten at each corner at 1.2, 1.62 and 1.98
V, commit dfd2ba8 against 58b1044) the transients fell from 1,247 to 1,093 and the CPU time by 7.5 %, since
set-up and signoff's own work stay. Every sample made the same decision, no offset moved by more than 0.8
mV, and each corner's sigma moved by 0.2 mV or less. Each transient takes about 190 timepoints, most of
them set by its 50 ps maximum step, which is accuracy and stays. Its output step, stop points and saved
nodes cost nothing measurable: an output step of 50 ps gave one timepoint fewer and the same offset.

All offset rows with the bench of commit dfd2ba8 (450 samples) printed an offset for every sample, with
sigmas of 9.6 to 10.8 mV at 1.2 V, 10.7 to 11.9 mV at 1.62 V and 11.9 to 12.9 mV at 1.98 V, against
10.67 mV (ff_hot, 1.2 V) and 11.94 mV (ff_hot, 1.62 V) in the CI run of commit af4d98f. The 450 samples
took 24.9 CPU-minutes through signoff, two at a time.

Model and leakage benches
-------------------------

The model bench runs its path deck, its offset and leakage runs and the macro read at each of ten corners
and supplies, and again for its planted fault. The macro read and the path deck take three quarters of a
run (tt, 1.2 V), and both follow the macro's size, so they grow with every block extracted. No change to
them was found that keeps the figures: their step follows the clock period, and the offset run's twelve
steps leave its brackets at 0.05 to 0.1 mV.

The leakage bench's ground current is flat to seven digits from 25 ns. Ending the run at 100 ns instead
of 200 ns kept its figure to six digits at ff_hot, 1.4 V (18.5331 pA) and ss_cold, 1.2 V (10.8176 pA),
but saved only 4 of 55 CPU-s (commit ead26d9), because most of the transient's time lies in its first
nanoseconds, so the bench keeps its late window.

Scheduling
----------

signoff schedules by count alone (``-j``), and has no other scheduling setting. The Makefile's sign-off starts
one simulation a core, but no more than memory holds with 2 GB to spare at each configuration's largest run:
ARRAY_RUN_GB and MACRO_RUN_GB, both 3.7 GB, since every macro bench and the drawn blocks' checkerboard
simulate every block extracted (a read_lp run at tt, 1.2 V peaked at 3.68 GB and a checkerboard at tt, 1.2 V
at 3.67 GB in signoff sim on this machine, and four macro runs read during the CI run of commit 127c249
held 3.68 GB each).
/proc/meminfo counts kibibytes, which the rule converts to gigabytes. That is six at a time on 8 cores and
24 GiB, so the drawn blocks' six checkerboards run in one round,
and two on a 2-core machine, where more runs at a time only add memory. Both figures are set where the
Makefile names them, by whoever changes a run's memory.

Whole CI with every block extracted
-----------------------------------

The locked rows and the project's own rows imply these runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Rows
   * - sa_offset
     - 450
     - offset sigma and mean, 5 corners at 1.2, 1.62 and 1.98 V, 30 samples
   * - write_margin
     - 150
     - write_margin, 5 corners, 30 samples
   * - checkerboard, macro
     - 11
     - function_corners (5 corners at 1.2 and 1.98 V), read_1v0_stretch
   * - checkerboard, hl_array
     - 6
     - checkerboard_extracted (3 corners at 1.2 and 1.98 V)
   * - read_fast
     - 10
     - access_fast, access_end_fast (5 corners at 1.62 and 1.98 V)
   * - read_lp
     - 5
     - access_lp, split, swing and energy rows at 1.2 V
   * - write_lp
     - 6
     - write_lp (5 corners at 1.2 V), write_energy_fast (tt, 1.8 V)
   * - march
     - 2
     - function_tt
   * - energy, standby, mode_change
     - 1 each
     - read_energy, standby, mode_change
   * - leakage
     - 2
     - hold_leakage and the fault pullup_min_length
   * - model
     - 11
     - model_access (5 corners at 1.2 and 1.62 V) and the fault pullup_low_vt
   * - logic, flow
     - 2 and 1
     - the controller's rows and the fault se_in_writes

The CI run of commit af4d98f took 223.8 CPU-minutes with the decoder and write driver on their schematics
in the macro benches: about 34 for the write-margin samples, 34 for the macro checkerboards, 34 for the
offset samples, 30 for the fully extracted checkerboards, 29 for the marches and 15 for read_fast, and 48
for the rest, taken here as about 30 for the model's eleven runs, 13 for the other macro benches and 5 for
the logic and flow benches, the build and the tests. With this branch's benches the same run would take
about 203 CPU-minutes: the write margin 16, the offset samples 31. Measured here, two at a time, the two
rows took 16.3 and 24.9 CPU-minutes.

With every block extracted from today's layouts a macro run costs about 1.6 times as much (5.0 CPU-minutes
for a fully extracted checkerboard against 3.1 in the macro configuration, in the same CI run), and four
run at a time. The estimate is then about 290 CPU-minutes: checkerboards 55, marches 46, read_fast 24,
the other macro benches 21, the model 44 (its path deck and macro read scale, its block runs do not), the
write margin 31 (write drivers extracted, measured), the offset samples 32, the drawn blocks' checkerboards
30 and about 5 for the rest. Without this branch's changes the write margin would add about 30 more,
because the decoder that it no longer places has 2,084 devices when extracted.

Once the drawn blocks have fewer fingers (3.5 GB a run, about the device count of today's macro
configuration), the macro benches should cost close to today's, the write margin about 19 and the drawn
blocks' checkerboards about 20, which gives about 205 CPU-minutes, and about 40 minutes on 8 cores with six
runs at a time, or about 105 minutes on 2 cores. That is within the 45 minutes, but over the 180
CPU-minutes by about 25. The remainder lies
in the macro benches (the two marches alone take 29) and the model's macro read, which this branch does
not change.

Earlier attempts
----------------

These were tried on the extracted array before the periphery was drawn:

* The write-margin bench steps the word line to half the supply and ramps it from there with a 5 ns output
  step, which cut its transient from 40.6 to 10.1 s a sample.
* The offset bench stops its search at 1 mV, starts the read closer to the SE edge and loads SE with the
  other amplifiers' release stages only, which cut a sample from about 21 to about 7.6 CPU-s.
* Ending each macro run at the clock edge of its last idle cycle kept every figure of the read bench at tt,
  1.8 V to the last digit with 9 % fewer timepoints, but took 113 s against 109 s, because the timepoints
  left out are quiet ones that ngspice bypasses. The change was not kept.
* Looser solver settings were measured and not adopted (below).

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

The read bench's time step
--------------------------

The split is the integral of the read pulse, which in fast mode is one chain stage, about 180 ps on the row
ground at ff_hot. At the other benches' cap of a hundredth of the clock period (100 ps in fast mode, 500 ps
in low-power mode) gear integrated that pulse long. The read bench therefore integrates with trap, with the
step capped at 20 ps in fast mode and 50 ps in low-power mode, where halving the step moves the split by less
than 2 %. Single runs of the read bench at ff_hot with every block extracted (the circuit of commit 65dc7a9)
gave these splits:

.. list-table::
   :header-rows: 1

   * - Method and step cap
     - fast, 1.62 V
     - low-power, 1.2 V
   * - gear, 20 / 10 / 5 ps (fast); 50 / 25 / 12.5 ps (low-power)
     - 46.38 / 44.77 / 43.99 mV
     - 96.14 / 93.45 / 92.50 mV
   * - trap, 20 / 10 ps (fast); 100 / 50 / 25 ps (low-power)
     - 44.90 / 44.05 mV
     - 96.84 / 92.37 / 92.46 mV

Halving trap's step from 20 to 10 ps moved the fast split by 1.9 %, and from 50 to 25 ps the low-power
split by 0.1 %; from 100 to 50 ps it moved by 4.8 %. The access time moved by about 1 % at most between these
runs. gear needed half trap's step for about the same figures. Run by signoff sim on this machine with other
simulations beside it, the bench took 343 s at ff_hot, 1.62 V (trap, 20 ps).
