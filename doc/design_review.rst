Design review
=============

Findings DR1 to DR10 came from reading the plan before design work, with hand calculation against the kit's
model and Liberty files. Each finding below gives the failing case, its severity, the fix built into the design, and the test or
run that covers it. Findings R1 and R2 came from a second reading of the plan and the specification and had not
been simulated when they were filed. Cases R3 to R11 came from the review of the first circuit, and F1 to F5
from the review of the drawn macro. E1 and E2 came from later runs of the drawn macro. The state
column gives the figure of the covering rows in the CI run of commit 127c249 recorded in the README, with every
drawn block extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - Rows 0 to 14 hold 0xFFFF and row 15 is written with 0x0001 at 1.2 V. The buffers of the unselected
       rows hold the written-low bitline up against a weak driver, so the access device cannot pull the
       node below its trip point.
     - Breaks function
     - Read buffers at L 0.35 um, write drivers sized to hold each bitline within 100 mV of its rail
       against 15 conducting buffers, both sides active.
     - write_margin and write_lp on a mixed background at every corner; checkerboard at 1.98 V; the
       rows write_bitlines_lp and write_bitlines_fast.
     - met: margin 259 mV, write 9.09 ns, bitlines within 93.5 mV on every word
   * - DR2
     - All rows hold 0x0000 and row 15 is written with 0x0001. The unselected row grounds collapse through
       the buffers on the low bitlines and drag the high bitline down.
     - Breaks function
     - Both driver sides sized for 15 buffer currents, RWLB pull-ups reduced to keepers while WDEN is high
       and restored before the next read, write pulse no longer than the flip needs.
     - write_lp, write_margin and checkerboard with backgrounds that match the written word in some
       columns only, printing both bitline levels (bl_fight_mv).
     - met: bitlines within 93.5 mV of their rails on every word
   * - DR3
     - A read pulse ended by SE lets the falling bitline pass the unselected buffers' turn-on, and every
       unselected cell holding the same bit then conducts as a crowbar (about 3 pJ at 1.8 V).
     - Breaks read energy
     - WLEN_R is a short pulse from its own chain tap, SE fires after RWLB is back high, and the energy
       bench runs with every other row holding the word that is read.
     - energy (read_energy), read_lp split rows, swing_lp and swing_fast.
     - read energy met (7.91 pJ); swing_lp met (399 mV at ss_cold, 1.2 V)
   * - DR4
     - SE timed from the clock drifts against the decoder path by about one inverter pair between corners,
       so at sf_cold SE can fire before RWLB falls.
     - Breaks the split rows
     - Pulse-limited read of DR3, with SE after the pulse from a later tap of the same chain.
     - The split rows and their offset-sigma goals at every corner, in both modes.
     - met at every corner
   * - DR5
     - The kit's sf and fs sections are the reverse of the plan's first reading, and nfet mismatch carries
       a geometry factor (55 mV sigma of VT at minimum size).
     - Costs margin
     - fs_hot is the design corner for the split and the write margin, every NMOS that sets a margin is at
       L 0.35 to 0.5 um, and the sense amplifier's pair is at W times L of at least 0.5 um2.
     - write_margin with 30 samples and the offset-sigma rows at every corner.
     - met: margin 259 mV at fs_hot, offset sigma at most 10.9 mV at 1.2 V
   * - DR6
     - Input flip-flops alone take 4.5 to 5.4 ns clock to Q at 1.2 V, so a write ends past 10 ns.
     - Breaks write time
     - Inputs captured in latches transparent while CLK is low, an internal clock buffer, and an edge that
       only fires WLEN and WDEN.
     - write_lp at every corner.
     - met: 9.09 ns at sf_cold
   * - DR7
     - The first lock implied about 360 macro clock cycles and 300 mismatch runs, 60 to 100 minutes on
       8 cores.
     - Breaks CI
     - Short checkerboard at every corner, the full march at tt only, the split printed by the read
       bench, write_margin as one .dc sweep, sa_offset capped at 9 short transients.
     - The duration that .ci/run prints, and the cycle cost in doc/simulation_cost.rst.
     - missed: the CI run took 5,913 s and 570.8 CPU-minutes; in signoff/pending
   * - DR8
     - The kit's cell netlists carry no junction areas and the controller's nets no wire load, so the chain
       runs 25 to 35 % fast in simulation.
     - Hides an access-time miss
     - Kit cells simulated from their extracted layouts, an estimated wire capacitance on every controller
       net, chain cells kept in synthesis.
     - The access rows; the model's agreement once the model is built.
     - in place; model_access is met (1.21 % at ss_cold, 1.2 V)
   * - DR9
     - With both chain sections in one chain, an edge that samples SPEED = 0 can select a tap that is still
       high from the last fast access.
     - Breaks function
     - The unused section is held at rest, SPEED changes only with CE low, fast mode only at 1.62 V or
       more, supply moves only while idle.
     - The mode_change row (supply ramp with SPEED changes and back-to-back reads).
     - met: 0 errors
   * - DR10
     - A read buffer's gate charge moves the storage node when its channel swings the full supply; with
       buffers at L 1 um that is about 0.45 V at 1.2 V.
     - Costs stability
     - Buffer gate area at most a quarter of the node capacitance (L 0.35 um against a 0.84 um by 0.5 um
       pull-down).
     - Neighbour reads of checkerboard and march, and the repeated read of row 15 in march.
     - met: 0 errors
   * - R1
     - The fast-mode split is held against the offset nowhere. A fast tap that leaves 30 mV at 1.62 V,
       fs_hot, is 2.5 sigma of a 12 mV offset, and every fast-mode read is simulated without mismatch.
     - Breaks function in a share of parts
     - Rows split_fast_* at 1.62 and 1.98 V at every corner, each held by a goal to six times the offset
       sigma simulated at the same supply.
     - The goals split_over_sigma_fast_*.
     - low-power met (worst ratio 8.51 at ff_hot, 1.2 V); fast mode missed at ff_hot (3.68 at 1.62 V and 5.16
       at 1.98 V), in signoff/pending; every fast-mode read is correct without mismatch
   * - R2
     - CE, WE and SPEED latches reopen when CLK falls. A 10 ns high phase at 1.2 V, ss_cold, ends before
       sensing, and the next cycle's inputs can cancel or move SE.
     - Breaks function
     - The controller runs exactly one access for each CLK high phase, and the datasheet requires CLK to stay
       high until the access has ended (5 ns in fast mode, 25 ns in low-power mode), which the benches' clocks
       are. Holding the latches closed past the falling edge would have left their gates unknown at power-up.
     - checkerboard at every corner and march at tt run back-to-back writes and reads at the shortest
       published cycle, with every input changed 10 % of a cycle after CLK falls.
     - met: 0 errors at every corner
   * - R3
     - On the macro's SE edge (an and3b_4 driving 16 amplifiers and the wire, about 0.5 ns at ff_hot, 1.98 V)
       the tail turned on before the precharge and equaliser devices were off, so their mismatch entered the
       offset at about 2.5 mV per mV.
     - Costs margin
     - A local enable chain in each amplifier releases the precharge and equalisers before the tail turns on,
       and two inverters on each output keep the output latch's load off the deciding nodes. sa_offset drives
       the amplifier through the macro's own SE network (the kit driver, the enable loads of the other 15
       amplifiers, the wire) with the macro's bitline load and common mode, and reads the decision at the end
       of the SE window.
     - sa_offset and its offset-sigma rows; tests/test_sense_amp.py reads back a known 20 mV source in series
       with one input gate, in both signs, and shows a 20 mV source on a precharge gate moving the offset by
       less than 2 mV.
     - met on the drawn amplifier: offset sigma at most 10.9 mV at 1.2 V and 13.0 mV in fast mode (30 samples at every corner and supply); the known-shift tests pass
   * - R4
     - write_margin left its own worst cell, xr15c0, without an .ic, and in 53 of 124 samples the measured flip
       came from start-up.
     - Hides a margin miss
     - Every cell is preloaded, flips count only after the ramp starts, and a sample whose written cell is
       already in its new state at the ramp start, or back in its old state at the end, prints no margin.
     - write_margin with 30 samples at every corner; tests/test_measurements.py runs the bench's measurements
       on known waveforms, with a flip during start-up, a flip back and a missing node.
     - met: 259 mV at fs_hot, 1.2 V (mean minus 3 sigma of 30 samples), every sample written by its word line
   * - R5
     - The read energy window opened at the CLK edge, after the address had changed, and the row passed at
       7.93 pJ against 8 pJ.
     - Hides an energy miss
     - The window is one whole cycle from the read's own input change. The precharge and the Q driver are
       sized to the extracted loads, and the sense amplifier was reworked for energy.
     - read_energy and the project row read_energy_goal (at most 7.2 pJ); the window's test in
       tests/test_measurements.py.
     - met: 7.91 pJ at tt, 1.8 V with every block extracted; the goal of 7.2 pJ is missed and listed in signoff/pending
   * - R6
     - WDEN stayed high six chain stages after WL fell, and the unselected row grounds bridged driven-high and
       driven-low bitlines for that time (29.8 pJ at tt, 1.2 V).
     - Costs energy
     - The bitline drive ends two chain stages after the word-line tap, the least that keeps the driven
       bitlines within 100 mV of their rails, and the low-power write pulse is 12 stages (was 16) and the fast
       one 14 (was 18).
     - The published rows write_energy_fast, write_energy_lp_sf_cold, write_energy_fast_ff_hot and their peak
       currents; write_bitlines_lp and write_bitlines_fast.
     - low-power write 22.8 pJ at tt, 1.2 V and 34.1 pJ at sf_cold; fast-mode write 50.8 pJ at tt, 1.8 V, because the drive now holds both bitlines of the worst words for the whole pulse (F2)
   * - R7
     - The offset's mean was left out of the split goals, and the bisection clipped silently at 64 mV.
     - Hides a function miss
     - Goals hold every split at or above the offset mean and six sigma at the same corner and supply, for
       either sign of the mean. The search covers the whole read, and a sample that clips or stays undecided
       at the end of the SE window prints no offset, which fails its row.
     - The goals split_margin_*; tests/test_sense_amp.py (a 1 V shift must clip and fail).
     - low-power met (smallest margin 24.1 mV at ff_hot, 1.2 V); fast mode missed at ff_hot (-32.1 mV at 1.62 V), in signoff/pending
   * - R8
     - Nothing judged read_fast.errors at 1.62 V, and access took the first crossing of Q.
     - Hides a function miss
     - Project rows read_errors_fast and read_errors_lp at every corner; access is the last crossing of each
       toggling Q before the sample point.
     - read_errors_fast, read_errors_lp; tests/test_measurements.py (a Q that crosses and returns).
     - met: 0 errors at every corner in both modes
   * - R9
     - The generated measurements had no test with a known answer.
     - Hides any measurement fault
     - tests/test_measurements.py runs each measurement in ngspice on small waveforms with known answers,
       picks of a worst in both orders, and missing or garbled inputs that must print no figure.
     - tests/test_measurements.py in CI.
     - met: tests/test_measurements.py passes in CI
   * - R10
     - The wire estimates did not follow the corner's cap setting, the control lines were estimated at 60 um
       against a row of about 80 um, and the controller's nets to the decoder and columns carried none.
     - Hides an access-time miss
     - The array is extracted from its layout. The periphery's wire estimates are taken from the drawn cell
       pitch (6.82 by 1.58 um) and scaled by the kit's sw_fox_cap, and the controller's nets carry them.
     - tests/test_to_spice.py; the access rows at every corner; the wire-load crossings in doc/crossings.rst.
     - in place: every block but the controller is drawn and simulated extracted in every macro bench, and access_fast and access_lp are met at every corner
   * - R11
     - At ss_cold, 1.62 V, SE ended 0.2 to 0.3 ns before CLK fell at the published 5 ns minimum high time.
     - Breaks function after extraction
     - The fast-mode minimum CLK high time is published at 5.5 ns, and the end of every access (SE and PCH_B
       back low) is held within 90 % of the published high time in both modes.
     - access_end_fast (at most 4.95 ns) and access_end_lp (at most 22.5 ns) at every corner.
     - met: the access ends 4.50 ns after CLK at ss_cold, 1.62 V, and 19.8 ns at ss_cold, 1.2 V
   * - F1
     - The macro's configuration simulated the decoder and the write drivers from their schematics, and with
       them extracted the read took 8.28 pJ at tt, 1.8 V and the low-power write 11.64 ns at sf_cold, 1.2 V.
       The tables called figures extracted that signoff labelled schematic.
     - Breaks the specification
     - The decoder and write driver are drawn with one to three fingers a device and carry layout keys in
       the macro's configuration, so every macro bench simulates every drawn block extracted (3.6 GB a run).
       The write is started by the clock buffer itself, the cell's pull-ups are at L 0.25 um, and the
       decoder's RWLB pull-down is lighter.
     - access_fast, access_lp, write_lp and read_energy at every corner on the macro with every block
       extracted; the README and datasheet label each figure as signoff does.
     - met in the CI run of 127c249: access_fast 4.42 ns, access_lp 16.0 ns, write_lp 9.09 ns and read_energy
       7.91 pJ with every block extracted, each row labelled as signoff labels it; the project goal of
       7.2 pJ is missed (signoff/pending)
   * - F2
     - A write cost 40 to 45 pJ at 1.98 V with a 31 to 33 mA peak, mostly in the write drivers' gates and
       the row-ground bridge.
     - Costs energy and supply current
     - The drivers turn their pull-up on before their pull-down, so that a high bitline is never left to
       a floating row ground. Holding both sides within 100 mV on the single-bit words raises the bridge
       current, so the energy and peak goals are not reached.
     - Project goals write_energy_goal (20 pJ) and write_peak_goal (15 mA); the energy breakdown by block in
       doc/design_notes.rst.
     - open: 50.8 pJ at tt, 1.8 V and a 45.6 mA peak at ff_hot, 1.98 V in the CI run of 127c249, against
       goals of 20 pJ and 15 mA (signoff/pending)
   * - F3
     - No bench wrote the single-bit words over uniform arrays that size the write drivers.
     - Hides a miss
     - The write bench and the checkerboard write a single 1 and a single 0 over arrays of 0s and of 1s
       besides their mixed words, the bitline levels are taken over the whole drive, and a fast-mode write
       at 1.62 V is held by write_end_fast.
     - write_lp, write_end_fast, write_bitlines_lp and write_bitlines_fast at every corner;
       tests/test_measurements.py.
     - met in the CI run of 127c249: write_lp 9.09 ns, write_end_fast 3.57 ns and bitlines within 93.5 mV on
       every word at every corner
   * - F4
     - The offset rows measure a hand-typed copy of the SE network.
     - Wrong figure
     - Not repaired here: the network is to be generated from the controller's netlist.
     - sa_offset at every corner and supply; the project row offset_network in signoff/pending.
     - open
   * - F5
     - The model's access time is one transient of the whole read path, so its agreement is not a
       prediction.
     - Wrong figure
     - Not repaired here: the model is to take its parameters from separate block decks.
     - model_access against the macro with every block extracted.
     - open; model_access is met by construction
   * - E1
     - Reads raising all 16 Q bits after a write took 8.79 pJ (tt, 1.8 V).
     - Breaks read energy
     - Data latches close only in a write's CLK high; decoder, latch, sense chain trimmed.
     - read_energy_after_* rows
     - met, 7.91 pJ
   * - E2
     - 100 ps steps integrated the 180 ps fast read pulse long; ff_hot splits published up to 20 % off.
     - Wrong figure
     - trap, step capped at 20 ps fast, 50 ps low-power.
     - split rows
     - 44.9 mV at ff_hot, 1.62 V
