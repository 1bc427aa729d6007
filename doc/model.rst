Model
=====

The model gives the read access time, the sense margin and the spread of the hold leakage from a few figures
of block-level runs at one corner. It is written in model/hl_model.py as plain functions. The command bench
model/bench.py makes the block runs through the corner's models and the netlists that signoff supplies
(the array, precharge, sense amplifier and output latch extracted from their layouts), evaluates the model,
and compares its access time with a read of the whole macro at the same corner. The model takes no figure
from that macro read.

Access time
-----------

SE is fired by the controller's replica chain, so the access is set by the chain and not by the bitlines.
The read pulse on the selected row ground (RWLB) ends many stages before the sense-start tap, and the split is
held on the floating bitlines until SE rises. The decoder and row driver therefore lie off the access path.
Their delay shifts both edges of the row-ground pulse equally and sets only the split. The access time is

    t_access = t_clock + N * t_stage + t_enable + t_resolve(split) + max(t_output,0, t_output,1)

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Source
   * - t_clock
     - CLK at 50 % to the chain input: clock buffer, go gate and the section's entry gate
     - path run
   * - N
     - inv_1 stages from the section's input to its sense-start tap (10 in fast mode, 8 in low-power mode)
     - rtl/hl_ctrl.sv
   * - t_stage
     - mean inv_1 stage delay of the chain section in use, over both edges
     - path run
   * - t_enable
     - sense-start tap to SE at 50 %: tap gate, SE driver and the SE line with its 16 amplifiers
     - path run
   * - t_resolve
     - SE to the falling amplifier output at 50 %, fitted as t0 - tau ln(split) over three splits
     - path run
   * - t_output
     - amplifier output to Q at 50 %, for a rising and a falling Q, the slower taken
     - path run

Bitline split and sense margin
------------------------------

The split held at SE is

    split = I_read * T_pulse / C_BL

where I_read is the read buffer's current at the middle of the pulse, T_pulse the row ground's width below half
the supply, and C_BL the column's whole bitline capacitance (the charge that the reading cell draws up to SE
over the bitline's swing). The equation takes the current as constant, but the row ground's edges take part of
the half-supply width and the current falls as the bitline drops, so it reads 14 to 22 % above the column
that the path run simulates (436 against 382 mV at tt, 1.62 V, and 869 against 714 mV at ss_cold, 1.2 V).
The model therefore uses the smaller of the two for the margin and for t_resolve.

The split's own spread follows the read current's relative spread, taken from 16 read buffers under mismatch
(at 1.2 V for a low-power invocation and at 1.4 V for a fast one). The offset's mean and sigma come from
eight amplifiers under mismatch, each searched by bisection (twelve steps) on the drive of its reading cells,
with the split read where SE rises and the decision where the window ends. The split is the integral of the
read pulse, so the search caps its step at 20 ps in fast mode and 50 ps in low-power mode, as the read bench
does. A column misreads a 1 when its
offset exceeds the split and a 0 when it lies below minus the split, so the share of failing columns is the
worse of

    Phi(-(split - mu_offset) / sigma)   and   Phi(-(split + mu_offset) / sigma),
    sigma = sqrt(sigma_split^2 + sigma_offset^2)

with Phi the normal distribution. The bench prints the share in ppm, its base-10 logarithm and the margin in
sigma. Eight samples leave the offset's mean with a standard error of about 2.5 mV and its sigma with one of
about a quarter of itself, and the seed is the same at every corner, so the mean of -4.9 to -6.2 mV that
every run shows is that draw's. The sa_offset rows hold the offset on 30 samples of their own bench, which the
datasheet gives as 10.85 mV sigma and -3.13 mV mean at ff_hot, 1.2 V and 12.19 mV and -3.89 mV at ff_hot,
1.62 V, against 8.40 and -5.62 mV and 9.33 and -6.25 mV from the model's eight at the same corners (CI run of
commit 127c249).

Hold leakage
------------

48 single cells under mismatch, each on a ground of its own, hold half ones and half zeros with their
bitlines on a precharge device and their row ground and word line on real drivers, at 1.2 and 1.4 V on one
mismatch draw. The current of each cell is averaged over the last 20 ns of a 40 ns transient. A lognormal
fit to the cells gives the 99.9th-percentile cell and the median of the leakiest cell of a 256-bit and a
2,048-bit array. The supply step that raises the mean tenfold is printed as leak_decade_mv.

At tt and 25 C the cell's current is almost all junction leakage, which the kit gives no mismatch, and the fit
has a log-sigma of 0.003. At ff_hot the subthreshold currents take over and the log-sigma is 0.05.

The bench
---------

signoff runs model/bench.py once for each corner and supply of the rows that read it. It writes four decks
into its run folder and runs them one after the other on one thread, and it exits non-zero when ngspice fails,
prints an error, or leaves out any figure, when a read returns a wrong bit, or when an offset search ends with
a bracket over 2 mV.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
   * - path.sp
     - controller, decoder and 16 column slices (precharge, write driver, sense amplifier; columns 0, 1, 2 and
       6 with their output latch and Q load) with the extracted array's line capacitance lumped to ground.
       Column 0 holds all 16 cells of its bitline pair, the others the cell of row 15 only. Columns 1 and 6
       read from cells on 80 % and 65 % of the supply for smaller splits. One short idle cycle and one read
   * - offset.sp
     - eight amplifiers with their output latches, precharge, bitline capacitance and reading cells, mismatch
       on with seed 7
   * - leakage.sp
     - 48 cells in hold and 16 read buffers, mismatch on with seed 11, at 1.2 and 1.4 V
   * - macro_read.sp
     - the macro's read bench (benches/gen_benches.py) cut to a 10 ns idle cycle and the read of row 15, with
       the output latches preloaded to the complement of the word read

The kit's mismatch is switched on in a copy of the corner's header (MC_MM_SWITCH=1) with the bench's own
seed. Every figure that the bench prints comes from the model (model.*), except macro_access_ns and
macro_split_mv, which come from the macro read, and access_error_pct, which compares them.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners and supplies
   * - model_access (locked)
     - access_error_pct
     - at most 15 %
     - every corner, 1.2 and 1.62 V
   * - model_sense_fail
     - sense_fail_ppm
     - at most 1 ppm
     - every corner, 1.2 and 1.62 V
   * - model_leakage_tail
     - leak_p999_pa_1v4
     - at most 1000 pA
     - ff_hot, from its 1.2 V invocation
   * - model_access_time, model_split, model_split_sigma, model_offset_mean, model_offset_sigma
     - published, stretch
     -
     - every corner, 1.2 and 1.62 V
   * - model_leakage_mean, model_leakage_sigma, model_leakage_worst256, model_leakage_worst2048
     - published, stretch
     -
     - every corner, from the 1.2 V invocations

Comparison with the macro
-------------------------

Each row below is one run of ``signoff sim signoff/hoard_latch.toml model --corner CORNER --at vdd=VDD`` with the array, precharge, sense amplifier and output latch extracted and the decoder and write
driver on their schematics. CPU time is that of the bench's ngspice runs.

.. list-table::
   :header-rows: 1

   * - Commit
     - Corner, supply
     - Model access
     - Macro access
     - Error
     - Split, model / macro
     - Offset mean, sigma
     - Sense fail
     - Leakage p99.9 at 1.4 V
     - CPU time
   * - 71d7ef3
     - tt, 1.2 V
     - 9.605 ns
     - 9.575 ns
     - 0.31 %
     - 416 / 407 mV
     - 4.66, 6.76 mV
     - 1.8e-63 ppm
     - 12.95 pA
     - 190 s
   * - 71d7ef3
     - ss_cold, 1.2 V
     - 16.833 ns
     - 16.805 ns
     - 0.17 %
     - 714 / 700 mV
     - 4.35, 6.81 mV
     - 2.8e-55 ppm
     - 12.69 pA
     - 210 s
   * - e8dae35
     - ff_hot, 1.2 V
     - 5.957 ns
     - 6.014 ns
     - 0.94 %
     - 236 / 222 mV
     - 5.05, 6.86 mV
     - 2.9e-62 ppm
     - 21.69 pA
     - 160 s
   * - 71d7ef3
     - sf_cold, 1.2 V
     - 15.124 ns
     - 15.247 ns
     - 0.81 %
     - 626 / 612 mV
     - 4.40, 6.64 mV
     - 9.3e-81 ppm
     - 12.86 pA
     - 193 s
   * - 4f965c1
     - fs_hot, 1.2 V
     - 7.958 ns
     - 8.019 ns
     - 0.76 %
     - 261 / 257 mV
     - 4.57, 7.18 mV
     - 7.5e-48 ppm
     - 17.64 pA
     - 217 s
   * - e8dae35
     - tt, 1.62 V
     - 3.501 ns
     - 3.508 ns
     - 0.18 %
     - 382 / 362 mV
     - 5.16, 7.32 mV
     - 6.5e-102 ppm
     - 12.95 pA
     - 149 s
   * - 4f965c1
     - ss_cold, 1.62 V
     - 4.545 ns
     - 4.584 ns
     - 0.85 %
     - 524 / 522 mV
     - 5.05, 7.16 mV
     - 2.2e-99 ppm
     - 12.69 pA
     - 153 s
   * - 71d7ef3
     - ff_hot, 1.62 V
     - 2.801 ns
     - 2.816 ns
     - 0.54 %
     - 251 / 238 mV
     - 5.42, 7.56 mV
     - 7.3e-87 ppm
     - 21.69 pA
     - 141 s
   * - 4f965c1
     - sf_cold, 1.62 V
     - 3.758 ns
     - 3.789 ns
     - 0.80 %
     - 492 / 488 mV
     - 5.56, 7.05 mV
     - 8.5e-129 ppm
     - 12.86 pA
     - 155 s
   * - 71d7ef3
     - fs_hot, 1.62 V
     - 3.477 ns
     - 3.496 ns
     - 0.52 %
     - 295 / 286 mV
     - 5.14, 7.71 mV
     - 1.8e-79 ppm
     - 17.64 pA
     - 143 s

The model's access lies within 1 % of the macro's at every corner and supply, because every term of the path is
simulated with the macro's own cells and loads. The read bench's full four-cycle program at tt, 1.2 V (9.567 ns)
and the bench's cut read (9.575 ns, commit d20c77c) agree within 0.1 %. Commits e8dae35 and 71d7ef3 differ only
in the offset search (ten and twelve steps). Up to commit aa785ea the cut read sampled Q 0.45 of a cycle after
the read's edge, and the run at ss_cold, 1.62 V failed there, because the last Q crossed half the supply after
that point (the bench exited non-zero). Commit 4f965c1 samples Q just after CLK falls, where the access must
have ended.

Long records
------------

``make model-records`` runs the bench once at tt, 1.2 V for its header and netlists, then model/records.py,
which repeats the path, offset and leakage runs at each supply and temperature of the table at the typical
process and writes build/model_records/sweep.txt. From the leakage fit at the hottest point it draws 2,000
arrays of 256 and of 2,048 cells (seed 5) and writes the median and 99th percentile of the leakiest cell and
of the mean a bit to build/model_records/leakage_populations.txt. It does not run the macro.

The records below were made at commit 5c7dfc1 by model/records.py, the second step of ``make model-records``,
on a copy of the bench's run at tt, 1.2 V (commit d20c77c) as its base. Its nine points took 11.4 CPU-minutes,
two at a time. They are typical process with mismatch from the bench's seeds, and every point passed. The
leakage run always covers 1.2 and 1.4 V, so its column follows the temperature only.

.. list-table::
   :header-rows: 1

   * - Supply, temperature
     - Access
     - Split, sigma
     - Offset mean, sigma
     - Margin
     - Leakage at 1.4 V, mean and p99.9
   * - 1.2 V, 25 C
     - 9.605 ns
     - 416, 22.4 mV
     - 4.66, 6.76 mV
     - 17.6 sigma
     - 12.84, 12.95 pA
   * - 1.4 V, 25 C
     - 5.156 ns
     - 410, 16.6 mV
     - 5.01, 6.91 mV
     - 22.5 sigma
     - 12.84, 12.95 pA
   * - 1.62 V, 25 C
     - 3.501 ns
     - 382, 15.4 mV
     - 5.19, 7.28 mV
     - 22.1 sigma
     - 12.84, 12.95 pA
   * - 1.8 V, 25 C
     - 2.773 ns
     - 418, 16.9 mV
     - 4.94, 7.35 mV
     - 22.4 sigma
     - 12.84, 12.95 pA
   * - 1.98 V, 25 C
     - 2.333 ns
     - 457, 18.5 mV
     - 5.19, 8.78 mV
     - 22.1 sigma
     - 12.84, 12.95 pA
   * - 1.2 V, 0 C
     - 10.840 ns
     - 502, 27.9 mV
     - 4.47, 6.74 mV
     - 17.4 sigma
     - 12.68, 12.70 pA
   * - 1.2 V, 70 C
     - 7.953 ns
     - 312, 16.0 mV
     - 4.90, 6.79 mV
     - 17.7 sigma
     - 16.16, 17.60 pA
   * - 1.62 V, 0 C
     - 3.550 ns
     - 413, 17.0 mV
     - 5.17, 7.25 mV
     - 22.1 sigma
     - 12.68, 12.70 pA
   * - 1.62 V, 70 C
     - 3.423 ns
     - 319, 12.5 mV
     - 5.30, 7.42 mV
     - 21.6 sigma
     - 16.16, 17.60 pA

Low-power mode runs at 1.2 and 1.4 V and fast mode from 1.62 V. The access falls with temperature at 1.2 V
(10.84 ns at 0 C, 7.95 ns at 70 C), because at that small overdrive the chain's stages speed up with temperature,
and it hardly moves at 1.62 V. The margin stays above 17 sigma everywhere, so no column in a million misreads at typical. The
leakage at typical is junction leakage with a log-sigma of 0.03 at 70 C. From that fit, 2,000 arrays drawn for each
size (seed 5) give these figures at 1.4 V, 70 C:

.. list-table::
   :header-rows: 1

   * - Array
     - Leakiest cell, median
     - Leakiest cell, 99th percentile
     - Mean a bit, median
     - Mean a bit, 99th percentile
   * - 256 bits
     - 17.45 pA
     - 18.06 pA
     - 16.16 pA
     - 16.22 pA
   * - 2,048 bits
     - 17.75 pA
     - 18.24 pA
     - 16.16 pA
     - 16.18 pA

A first records run started ngspice without the start-up settings that signoff gives its runs (no
ngbehavior=hsa). It gave an offset sigma of 11.6 mV at 1.2 V, and at 1.8 V the offset search of one amplifier
ended with a 2.8 mV bracket, so that point failed. It was discarded, and model/records.py now starts ngspice with
the .spiceinit of its base run's configuration. The fast and slow process corners were not swept.

Planted fault
-------------

The fault pullup_low_vt (tests/faults/pullup_low_vt.patch) draws the cell's pull-ups as pfet_01v8_lvt, with
the LVTN implant in the layout script and the device in the schematic, a slip that the wish for a faster
flip invites. On a patched copy (commit e8dae35 plus the patch, array rebuilt), the bench at ff_hot, 1.2 V gave a
99.9th-percentile cell of 649 nA at 1.4 V (mean 220 nA, log-sigma 0.37), so model_leakage_tail fails
against its 1000 pA. The unpatched copy gave 21.7 pA at the same corner.

The first choice of fault, the two access devices at L 0.15 um in the layout and the schematic, raised the
99.9th-percentile cell only from 21.7 to 36.0 pA at ff_hot (mean 21.6 pA, log-sigma 0.17), far short of the
limit, so it was not kept.

