# hoard-latch

hoard-latch is a 16-word by 16-bit synchronous SRAM macro for the scratchpad of a low-power inference
accelerator on SKY130 (sky130_fd_pr devices, one supply from 1.2 to 1.98 V, 0 to 70 C). Each bit is a
differential 8T cell: a 6T core written through two access devices on the word line WL, and two read
buffers, gated by the storage nodes, that discharge the bitline pair into a per-row ground RWLB. RWLB sits
at VDD in hold, so the read port carries no current and the storage nodes never see a bitline during a
read. The cell follows "Variation Tolerant Differential 8T SRAM Cell for Ultralow Power Applications"
(S. Pal and A. Islam, IEEE Transactions on CAD), with the tail device moved from the cell into the row
driver. A speed pin selects fast mode (1.62 to 1.98 V) or low-power mode (1.2 to 1.4 V), which differ
only in the read-pulse and sense-enable timing.

```
            CLK CE WE SPEED A[3:0] D[15:0]
                   |
          +--------v---------+      A_Q      +---------------+  WL0..15   +----------------------+
          | hl_ctrl          |-------------->| hl_decoder    |----------->| hl_array             |
          | capture latches, | WLEN_W WLEN_R | NAND2/NOR2,   |  RWLB0..15 | 16 x 16 hl_bitcell   |
          | replica chains   |-------------->| WL and RWLB   |----------->| (8T, buffers to RWLB)|
          | (fast, low-power)| WDEN          | drivers       |            +----------+-----------+
          +---+----+----+----+               +---------------+                       | BL, BLB
              |    |    |  PCH_B, WDEN, SE, D_Q                          +-----------v-----------+
              +----+----+--------------------------------------------->| 16 column slices:     |
                                                                       | precharge, write      |
                                                                       | driver, sense amp,    |
                                                                       | output latch          |
                                                                       +-----------+-----------+
                                                                                   | Q[15:0]
```

## Results

The table gives the worst figure over the corners that each row names, from the CI run of commit 127c249
(`.ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/hl_array.toml` and `signoff run
signoff/hoard_latch.toml`). Every macro bench simulates every drawn block (array, decoder, precharge, write
driver, sense amplifier and output latch) extracted from its layout (layout/, Magic, capacitance only), with the
wires between the blocks that are not drawn estimated from the drawn dimensions and kit cells from their
extracted layouts. signoff labels those rows "met", and the table calls them "extracted". The write-margin
bench places the bit cells of its written row and the decoder's row drivers from their schematics (with the
write drivers extracted), and the model bench takes the bit cell from its schematic, so signoff labels those
rows "on the schematic", and so does the table.

That CI run ended with signoff/hl_array.toml at SIGNOFF PASS and signoff/hoard_latch.toml at SIGNOFF OPEN: every
item that failed there is listed in signoff/pending (read_energy_goal, model_sense_fail, the fast-mode split
goals at ff_hot, write_energy_goal and write_peak_goal), so .ci/run printed no SIGNOFF FAIL, and pytest passed
(125 tests).

| row | limit | worst figure | corner and supply | source | state |
|---|---|---|---|---|---|
| access_fast: read access time, fast mode | at most 5 ns | 4.42 ns | ss_cold, 1.62 V | extracted | met |
| access_lp: read access time, low-power mode | at most 30 ns | 16.0 ns | ss_cold, 1.2 V | extracted | met |
| write_lp: write time, low-power mode, every word of the write bench | at most 10 ns | 9.09 ns | sf_cold, 1.2 V | extracted | met |
| write_margin: mean minus 3 sigma, 30 samples | at least 150 mV | 259 mV | fs_hot, 1.2 V | on the schematic (bit cells and row drivers) | met |
| hold_leakage: array, a bit | at most 1000 pA (stretch 300 pA) | 30.2 pA | ff_hot, 1.4 V | extracted | met, stretch met |
| read_energy: fast mode, worst read of the energy bench (0xFFFF after a write, all 16 Q bits rising) | at most 8 pJ (project goal 7.2 pJ) | 7.91 pJ | tt, 1.8 V | extracted | met, goal missed (signoff/pending) |
| split over offset sigma, low-power mode | at least 6 | 8.51 | ff_hot, 1.2 V (92.4 mV over 10.85 mV) | extracted | met at every corner |
| split over offset sigma, fast mode (project goals) | at least 6 | 3.68 | ff_hot, 1.62 V (44.9 mV over 12.19 mV) | extracted | missed at ff_hot, 1.62 and 1.98 V (5.16 at 1.98 V), met elsewhere (signoff/pending) |
| split minus offset mean and 6 sigma (project goals) | at least 0 | -32.1 mV | ff_hot, 1.62 V | extracted | missed at ff_hot in fast mode (signoff/pending), met elsewhere |
| function_tt: march, both modes | 0 errors | 0 | tt, 1.2 and 1.8 V | extracted | met |
| function_corners: checkerboard with the single-bit words, both modes | 0 errors | 0 | every corner, 1.2 and 1.98 V | extracted | met |
| checkerboard_extracted (hl_array configuration) | 0 errors | 0 | tt, ss_cold, ff_hot, 1.2 and 1.98 V | extracted | met (SIGNOFF PASS) |
| read_1v0_stretch: checkerboard at 1.0 V | 0 errors | 0 | tt, 1.0 V | extracted | met |
| read_errors_fast and _lp (project rows) | 0 errors | 0 | every corner, 1.62 and 1.2 V | extracted | met |
| access_end_fast: end of access within 90 % of the 5.5 ns CLK high time (project row) | at most 4.95 ns | 4.50 ns | ss_cold, 1.62 V | extracted | met |
| access_end_lp: end of access within 90 % of the 25 ns CLK high time (project row) | at most 22.5 ns | 19.8 ns | ss_cold, 1.2 V | extracted | met |
| write_end_fast: end of a fast-mode write within 90 % of the 5.5 ns CLK high time (project row) | at most 4.95 ns | 3.57 ns | ss_cold, 1.62 V | extracted | met |
| standby: whole macro, a bit (project row) | at most 2000 pA | 172 pA | ff_hot, 1.4 V | extracted | met |
| swing_lp: falling bitline at SE (project row) | at most 600 mV | 399 mV | ss_cold, 1.2 V | extracted | met |
| swing_fast: falling bitline at SE (project row) | at most 600 mV | 160 mV | ss_cold, 1.62 V | extracted | met |
| write_bitlines_lp and _fast: driven bitline off its rail over the whole drive, every word (project rows) | at most 100 mV | 93.5 mV | sf_cold, 1.98 V (checkerboard) | extracted | met |
| mode_change: supply ramp and SPEED changes (project row) | 0 errors | 0 | tt, 1.8 and 1.2 V | extracted | met |
| write energy, fast mode, mixed word (project goal) | at most 20 pJ | 50.8 pJ | tt, 1.8 V | extracted | missed (signoff/pending) |
| peak write current (project goal) | at most 15 mA | 45.6 mA | ff_hot, 1.98 V (checkerboard) | extracted | missed (signoff/pending) |
| write energy and peak current, low-power mode (published) | none | 22.8 pJ, 6.38 mA at tt; 34.1 pJ, 5.39 mA at sf_cold | 1.2 V | extracted | recorded |
| read energy, low-power mode (published) | none | 3.39 pJ | tt, 1.2 V | extracted | recorded |
| logic_reset: controller outputs unknown after one edge with CE low, in Icarus | 0 | 0 | tt | RTL with the kit's cell models | met |
| logic_bench: failed checks of the controller's self-checking bench, in Icarus | 0 | 0 (2,212 accesses on the RTL and 2,212 on Yosys's netlist) | tt | RTL and netlist with the kit's cell models, unit delays | met |
| model_access: model against the extracted macro's access time, both modes | at most 15 % | 1.21 % | ss_cold, 1.2 V | on the schematic (bit cell) against the macro | met at every corner, 1.2 and 1.62 V |
| model_sense_fail: share of columns that misread (project row) | at most 1 ppm | 1.10 ppm | ff_hot, 1.62 V | on the schematic (bit cell) | missed at ff_hot, 1.62 V (signoff/pending), met elsewhere. The figure divides by the model's eight-amplifier offset sigma (9.33 mV, mean -6.25 mV); with the offset bench's 30-sample sigma and mean at that corner (12.19 mV, -3.89 mV) the same equation gives 60 ppm on the model's split of 51.3 mV and 440 ppm on the macro's 44.9 mV |
| model_leakage_tail: 99.9th-percentile cell at 1.4 V (project row) | at most 1000 pA | 47.3 pA | ff_hot | on the schematic (bit cell) | met |
| flow_routed: controller routed by the stock OpenROAD flow, DRC and antenna violations | 0 | 0 | slow and fast Liberty, both modes | OpenROAD flow | met |
| flow_setup: worst setup slack, 5 % derate | at least 0 ns | 0.0000 ns | both corners and modes | OpenROAD flow | met; every input arrives while its latch is open, so the latches borrow and report 0 (doc/flow.rst) |
| flow_hold: worst hold slack, 5 % derate | at least 0 ns | 0.133 ns | fast corner | OpenROAD flow | met |
| planted faults: two in circuits, one in the layout, one in the logic | caught | 4 of 4 | | | pullup_min_length (hold_leakage, 1,132 pA at ff_hot, 1.4 V), pullup_low_vt (model_leakage_tail, 649,000 pA at ff_hot), read_buffer_length (lvs of hl_array), se_in_writes (logic_bench, 6,778 failed checks) |

The drawn blocks' sizes and the array's extracted line capacitances are in the datasheet. doc/crossings.rst
records the results at the crossings of the specification's ranges, outside CI; they predate the drawn
periphery, and the crossings have not been run on the macro with every block extracted (signoff/pending).
The model's figures at each corner, beside the macro's, are in the datasheet and doc/model.rst. That CI run took
5,913 s on 8 cores and 570.8 CPU-minutes, against the 45 minutes and 180 CPU-minutes that the project allows
(doc/simulation_cost.rst, signoff/pending).

## Release

`signoff run signoff/hl_array.toml --release` on the blocks and configuration of commit 127c249, with the lock
compared, ended SIGNOFF PASS (exit 0): the drawn blocks are ready for a release. The same for
signoff/hoard_latch.toml was not run: a whole run of the macro's configuration takes about 80 minutes here. By
its CI run it is not ready for a release, because the open items in signoff/pending (read_energy_goal,
model_sense_fail, the fast-mode split goals at ff_hot, write_energy_goal and write_peak_goal) have no three
recorded attempts, and only such rows may stand open at a release. The project's own open items (ci_budget,
offset_network and crossings_extracted) are not signoff's, and say what else a release of this design still
lacks.

## Use

| command | what it does |
|---|---|
| `make sim` | the macro writes two rows and reads them and their neighbours back at tt, in low-power mode at 1.2 V and in fast mode at 1.8 V |
| `make check` | the project's tests (pytest), beside `signoff run` on the drawn blocks (signoff/hl_array.toml) and then on the macro (signoff/hoard_latch.toml); prints the tests' log and signoff/pending after them |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |
| `make flow` | the controller through the stock OpenROAD flow in both modes (doc/flow.rst) |
| `make model-records` | the model's long records over supply, temperature and leakage populations, outside CI (doc/model.rst) |

`make build` types out the controller's netlist (Yosys, then rtl/to_spice.py), the array (spice/gen_array.py),
the macro testbenches (benches/gen_benches.py) and the layout of every drawn block (layout/, with gdstk) into
build/. CI runs `.ci/run`, which installs pytest and gdstk, runs `make build` and `make check`, fails when a
sign-off says SIGNOFF FAIL, and prints its wall time and CPU time at the end.

The project needs the `signoff` tool, with ngspice, Yosys, Magic, netgen and KLayout on PATH and the SKY130 PDK
under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A run that ends in SIGNOFF OPEN
has items that are not met or not built yet, and each of them is listed with its reason in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, the macro netlist hoard_latch.sp and the array generator |
| layout/ | one layout script a block, the shared device drawing (devices.py) and the reader of extracted line capacitances |
| rtl/ | the controller, its Yosys script and the netlist writer |
| benches/ | ngspice testbenches; benches/macro/ is typed out by benches/gen_benches.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, model, logic bench, flow, layout, crossings, design review table, design notes and simulation cost; doc/results.py writes the datasheet's tables and plots from a sign-off run |
| tb/ | the behavioural Verilog model of the macro around the controller's RTL (tb/hoard_latch.sv), its self-checking testbench and the reset test, in Icarus |
| flow/ | the controller through the stock OpenROAD flow on sky130_fd_sc_hd, both modes, slow and fast corners |
| model/ | the Python model of access time, sense margin and leakage spread, its command bench and long records |
| tests/ | tests of the project's own scripts, with cases/ and faults/ |
