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

The table gives the worst figure over the corners that each row names, from the CI run of commit af4d98f
(`.ci/run` on a clean clone, which runs `signoff run signoff/hl_array.toml` and `signoff run
signoff/hoard_latch.toml`). Every macro bench simulates the bit-cell array, the precharge, the sense amplifier
and the output latch extracted from their drawn layouts (layout/, Magic, capacitance only), with the decoder and
the write driver on their schematics and the wires between the blocks estimated from the drawn dimensions; kit
cells come from their extracted layouts. That is the source named "extracted" below. The drawn decoder and
write driver are simulated extracted only in the checkerboard of signoff/hl_array.toml, because their fingers
raise a macro run from 3.4 to 5.3 GB of memory; signoff/pending gives what they do to the read energy and the
low-power write.

| row | limit | worst figure | corner and supply | source | state |
|---|---|---|---|---|---|
| access_fast: read access time, fast mode | at most 5 ns | 4.59 ns | ss_cold, 1.62 V | extracted | met |
| access_lp: read access time, low-power mode | at most 30 ns | 17.0 ns | ss_cold, 1.2 V | extracted | met |
| write_lp: write time, low-power mode | at most 10 ns | 9.72 ns | sf_cold, 1.2 V | extracted | met |
| write_margin: mean minus 3 sigma, 30 samples | at least 150 mV | 286 mV | fs_hot, 1.2 V | extracted array, decoder and write driver schematic | met |
| hold_leakage: array, a bit | at most 1000 pA (stretch 300 pA) | 18.5 pA | ff_hot, 1.4 V | extracted array | met, stretch met |
| read_energy: fast mode | at most 8 pJ (project goal 7.2 pJ) | 7.95 pJ | tt, 1.8 V | extracted | met, goal missed (signoff/pending) |
| split over offset sigma, low-power mode | at least 6 | 20.5 | ff_hot, 1.2 V (218 mV over 10.67 mV) | extracted | met at every corner |
| split over offset sigma, fast mode (project rows) | at least 6 | 19.9 | ff_hot, 1.62 V (237 mV over 11.94 mV) | extracted | met at every corner, 1.62 and 1.98 V |
| split minus offset mean and 6 sigma (project goals) | at least 0 | 154 mV | ff_hot, 1.2 V (218 mV, mean 0.43 mV, sigma 10.67 mV) | extracted | met at every corner and supply (45 goals) |
| function_tt: march, both modes | 0 errors | 0 | tt, 1.2 and 1.8 V | extracted | met |
| function_corners: checkerboard, both modes | 0 errors | 0 | every corner, 1.2 and 1.98 V | extracted | met |
| checkerboard_extracted (hl_array configuration) | 0 errors | 0 | tt, ss_cold, ff_hot, 1.2 and 1.98 V | every block extracted | met (SIGNOFF PASS) |
| read_1v0_stretch: checkerboard at 1.0 V | 0 errors | 0 | tt, 1.0 V | extracted | met |
| read_errors_fast and _lp (project rows) | 0 errors | 0 | every corner, 1.62, 1.98 and 1.2 V | extracted | met |
| access_end_fast: end of access within 90 % of the 5.5 ns CLK high time (project row) | at most 4.95 ns | 4.58 ns | ss_cold, 1.62 V | extracted | met |
| access_end_lp: end of access within 90 % of the 25 ns CLK high time (project row) | at most 22.5 ns | 20.3 ns | ss_cold, 1.2 V | extracted | met |
| standby: whole macro, a bit (project row) | at most 2000 pA | 121 pA | ff_hot, 1.4 V | extracted | met |
| swing_lp: falling bitline at SE (project row) | at most 600 mV | 704 mV (615 mV at sf_cold) | ss_cold, 1.2 V | extracted | missed, out of reach after four attempts (doc/attempts/), in signoff/pending |
| swing_fast: falling bitline at SE (project row) | at most 600 mV | 528 mV | ss_cold, 1.62 V | extracted | met |
| write_bitlines_lp and _fast: driven bitline off its rail (project rows) | at most 100 mV | 59.7 mV | sf_cold, 1.98 V (checkerboard) | extracted | met |
| mode_change: supply ramp and SPEED changes (project row) | 0 errors | 0 | tt, 1.8 and 1.2 V | extracted | met |
| write energy and peak current, low-power mode (published) | none | 15.9 pJ, 8.15 mA at tt; 25.6 pJ, 6.99 mA at sf_cold | 1.2 V | extracted | recorded |
| write energy and peak current, fast mode (published) | none | 33.0 pJ, 29.1 mA at tt, 1.8 V; 37.3 pJ, 36.1 mA at ff_hot, 1.98 V | fast mode | extracted | recorded |
| read energy, low-power mode (published) | none | 3.56 pJ | tt, 1.2 V | extracted | recorded |
| logic_reset: controller outputs unknown after one edge with CE low, in Icarus | 0 | 0 | tt | RTL with the kit's cell models | met |
| logic_bench: failed checks of the controller's self-checking bench, in Icarus | 0 | 0 (2,212 accesses on the RTL and 2,212 on Yosys's netlist) | tt | RTL and netlist with the kit's cell models, unit delays | met |
| model_access: model against the extracted macro's access time, both modes | at most 15 % | 0.94 % | ff_hot, 1.2 V | model against extracted | met at every corner, 1.2 and 1.62 V |
| model_sense_fail: share of columns that misread (project row) | at most 1 ppm | 7.5e-48 ppm | fs_hot, 1.2 V | model | met |
| model_leakage_tail: 99.9th-percentile cell at 1.4 V (project row) | at most 1000 pA | 21.7 pA | ff_hot | model | met |
| flow_routed: controller routed by the stock OpenROAD flow, DRC and antenna violations | 0 | 0 | slow and fast Liberty, both modes | OpenROAD flow | met |
| flow_setup: worst setup slack, 5 % derate | at least 0 ns | 0.0000 ns | both corners and modes | OpenROAD flow | met; every input arrives while its latch is open, so the latches borrow and report 0, and the paths beyond them have at least 2.02 ns (doc/flow.rst) |
| flow_hold: worst hold slack, 5 % derate | at least 0 ns | 0.107 ns | fast corner, fast mode | OpenROAD flow | met |
| planted faults: two in circuits, one in the layout, one in the logic | caught | 4 of 4 | | | pullup_min_length (hold_leakage), pullup_low_vt (model_leakage_tail), read_buffer_length (lvs of hl_array), se_in_writes (logic_bench) |

The drawn blocks' sizes and the array's extracted line capacitances are in the datasheet, and the results at
the crossings of the specification's ranges, outside CI, are in doc/crossings.rst (they predate the drawn
periphery). The model's figures at each corner, beside the macro's, are in the datasheet and doc/model.rst.
signoff's own tables label every row of the macro's configuration "on the schematic", because that
configuration simulates the decoder, the write driver and the bit cell from their schematics; the array,
precharge, sense amplifier and output latch in the same runs are the extracted ones
(build/signoff/hoard_latch/netlists). That CI run ended with signoff/hl_array.toml at SIGNOFF PASS and
signoff/hoard_latch.toml at SIGNOFF OPEN, whose open items (swing_lp and read_energy_goal) are listed in
signoff/pending beside the project's own open items, with every planted fault caught, and took 4,487 s on 8
cores and 391.5 CPU-minutes, against the 45 minutes and 180 CPU-minutes that the
project allows (doc/simulation_cost.rst). The budget is listed in signoff/pending.

## Release

`signoff run signoff/hl_array.toml --release` on commit af4d98f ended SIGNOFF PASS (exit 0): the drawn blocks are ready for a release. The same for
signoff/hoard_latch.toml was not run on that commit: a whole run of the macro's configuration takes about an
hour here and could not follow the CI run within the session. Its CI run names what stands in the way. Only a
row with three recorded attempts (out_of_reach) may stand open at a release, and swing_lp is the one such row.
read_energy_goal, the project's 7.2 pJ goal for the read energy (7.95 pJ against the specification's 8 pJ), is
open without them, so the macro's configuration is not ready for a release. The project's own open items in
signoff/pending (ci_budget, periphery_in_macro and offset_network) are not signoff's, and say what else a
release of this design still lacks.

## Use

| command | what it does |
|---|---|
| `make sim` | the macro writes two rows and reads them and their neighbours back at tt, in low-power mode at 1.2 V and in fast mode at 1.8 V |
| `make check` | the project's tests (pytest), then `signoff run` on the drawn blocks (signoff/hl_array.toml) and on the macro (signoff/hoard_latch.toml), then prints signoff/pending |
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
