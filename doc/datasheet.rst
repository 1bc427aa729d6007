hoard-latch datasheet
=====================

hoard-latch is a 16-word by 16-bit synchronous SRAM macro for SKY130 (sky130_fd_pr devices, one supply from
1.2 to 1.98 V, 0 to 70 C), built for the scratchpad of a low-power inference accelerator. Each bit is a
differential 8T cell whose two read buffers discharge a precharged bitline pair into a ground of their own row
(RWLB), so a read never connects the storage nodes to a bitline and the hold leakage is set by the devices'
channel length. A read pulls the selected row's RWLB low for a short pulse, the split is held on the floating
bitlines, a cross-coupled sense amplifier resolves it after RWLB is back high, and an output latch holds Q until
the next read. A write drives both bitlines of every column from the data word and pulses the selected word
line. All timing comes from a replica chain of kit inverters with one section for each mode, chosen by SPEED.

.. code-block:: text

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock; the inputs are captured at its rising edge
   * - CE
     - in
     - chip enable, active high; a cycle with CE low is idle
   * - WE
     - in
     - write enable, active high
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - SPEED
     - in
     - 1 selects fast mode, 0 low-power mode
   * - Q[15:0]
     - out
     - read data, valid from the access time until the next rising edge, held until the next read
   * - VDD, VSS
     - supply
     - one supply for the array, the periphery and the controller

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - SPEED
     - Supply
     - Shortest cycle
     - CLK high at least
     - CLK low at least
   * - fast
     - 1
     - 1.62 to 1.98 V
     - 10.5 ns
     - 5.5 ns
     - 5 ns
   * - low-power
     - 0
     - 1.2 to 1.4 V
     - 50 ns
     - 25 ns
     - 25 ns

The temperature range is 0 to 70 C. Each Q drives at most one sky130_fd_sc_hd__buf_2 input and 10 fF of wire, the load at
which the characteristics are measured.

Timing diagrams
---------------

The controller captures A, CE, WE and SPEED in latches that are transparent while CLK is low, and D in latches
that close only while a write holds CLK high. The rising edge starts exactly one access, which the replica
chain times and ends before CLK falls.

.. code-block:: text

   read

                            |<-- t_su --->|<------ t_high ------->|t_h
   CLK                ~~~\________________/~~~~~~~~~~~~~~~~~~~~~~~\_______________
   A, CE=1, WE=0      XXXXXX|================ stable =================|XXXXXXXXXXX
   PCH_B (inner)      _____________________/~~~~~~~~~~~~~~~\______________________
   RWLB of the row    ~~~~~~~~~~~~~~~~~~~~~~~~\____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   SE (inner)         _______________________________/~~~~~\______________________
   Q                  === previous read =================X== new word ============
                                          |<-- t_acc --->|

   write

   CLK                ~~~\________________/~~~~~~~~~~~~~~~~~~~~~~~\_______________
   A, D, CE=1, WE=1   XXXXXX|================ stable =================|XXXXXXXXXXX
   WDEN (inner)       _____________________/~~~~~~~~~~~~~~~~\_____________________
   WL of the row      ______________________/~~~~~~~~~~~~\________________________
   Q                  ============================================================
                                          |<-- t_wr ---->|

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Fast mode (1.62 to 1.98 V)
     - Low-power mode (1.2 to 1.4 V)
   * - Shortest cycle
     - t_cyc
     - 10.5 ns
     - 50 ns
   * - CLK high time, at least
     - t_high
     - 5.5 ns
     - 25 ns
   * - CLK low time, at least
     - t_low
     - 5 ns
     - 25 ns
   * - Input setup before CLK rises, at least
     - t_su
     - 4 ns
     - 20 ns
   * - Input hold after CLK falls, at least
     - t_h
     - 1 ns
     - 5 ns
   * - Access time, CLK rise to Q, at most
     - t_acc
     - 5 ns
     - 30 ns
   * - Write time, CLK rise to the cell flipped, at most
     - t_wr
     - 10 ns
     - 10 ns

The setup and hold times are those at which every bench drives the inputs (changed 10 % of a cycle after CLK
falls), and shorter ones were not characterised on the transistors. The controller's input latches are also
timed by static timing analysis in the stock flow (doc/flow.rst). The access time and write time are the
specification's limits, and the characteristics below give the figures at each corner.

Characteristics
---------------

.. include:: characteristics.rst

.. image:: access_supply.png

.. image:: offset_split.png

The energies are the macro's own supply charge over one whole cycle, from the access's input change to the
next one. The fast-mode read energy is the worst read of the energy bench, in which rows 1 to 15 hold 0xFFFF
and row 0 holds 0x0000, and row 15 is read after a read of row 0, after a write of row 0 and after an idle
cycle, so that all 16 Q bits rise and every address bit changes. D is held during reads. Because the data
latches are open outside a write, a change of D in a read or an idle cycle charges the write-data lines, about
83 fJ for each D bit that rises (a copy of the energy bench with all 16 D bits raised in the read after a read,
tt, 1.8 V, every block extracted). Write energy is high because every unselected cell connects its row ground to one bitline through
its conducting buffer, and while the bitlines are driven the row grounds are held only by keepers, so current
flows from each driven-high bitline through two buffers into a driven-low one. The write drivers hold both
bitlines within 100 mV of their rails on the worst words (a single 1 or a single 0 written over an array of 0s
or of 1s), so this bridge runs for the whole drive and sets most of the write energy and the peak current.
The write bench and the checkerboard write those words as well as their mixed words.

The model of access time, sense margin and leakage spread (doc/model.rst) takes its parameters from block
simulations at each corner and supply, in the model bench, and is compared with the macro's read on the
extracted array in the same bench. Its table above gives the model's access time beside the macro's, the
model's split and its spread from the read buffers' mismatch, the offset sigma of the model's own eight-amplifier
mismatch run (smaller than the 30-sample figures of the offset bench, which the split goals use), the share of
columns that misread as a power of ten, and the leakage of the 99.9th-percentile cell at 1.4 V. The plot below
is the model's lognormal fit to a mismatch run of single cells at 1.4 V, with the leakiest cell that a 256-bit
and a 2,048-bit array see.

.. image:: leakage_model.png

Read waveforms
--------------

.. image:: read_fast.png

.. image:: read_lp.png

The plots show the read of row 15 at tt on the schematic, made by doc/plot_read.py from the read bench. RWLB15
is low for the read pulse, the selected column's BLB falls while BL stays near VDD, SE fires after RWLB is back
high, and Q follows. The dip of both bitlines after SE is the sense amplifier's input pair coupling its falling
drains into its gates. The precharge restores it before the next cycle.

Array
-----

The bit-cell array is drawn by layout/hl_array.py and described in doc/layout.rst. Its figures come from the
drawn layout (the area from signoff's lvs check, the capacitances from Magic's extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn and extracted
     - Estimate before the layout
   * - bit cell
     - 6.82 by 1.58 um, 10.78 um2
     - 5.0 by 3.0 um
   * - array, 16 by 16 cells with supply straps
     - 109.12 by 27.08 um, 2955 um2
     -
   * - array area a bit
     - 11.54 um2
     -
   * - bitline wiring
     - 9.06 fF
     - 7.7 fF
   * - word-line wiring
     - 38.8 fF
     - 12.8 fF
   * - row-ground (RWLB) wiring
     - 26.3 fF
     - 14.4 fF

The periphery is drawn as well. Each column slice stacks the precharge, sense amplifier, output latch and write
driver at the column pitch, and the decoder stands to the left of the rows:

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn size
     - Area (signoff's lvs check)
   * - hl_precharge
     - 6.82 by 2.10 um
     - 14.3 um2
   * - hl_sense_amp
     - 6.82 by 18.36 um
     - 125.2 um2
   * - hl_dout_latch
     - 6.82 by 4.30 um
     - 29.3 um2
   * - hl_write_driver
     - 6.82 by 62.1 um
     - 423.6 um2
   * - hl_decoder
     - 67.71 by 63.13 um
     - 4274 um2

The wires between the blocks (PCH_B, SE, WDEN and the write data along the column slices) are not drawn and
stay estimated from these dimensions, with the controller below the decoder beside the first column slice.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Notes
   * - SPICE, one subcircuit a block
     - spice/, with spice/hoard_latch.sp the macro
     - the controller's netlist build/hl_ctrl.sp is typed out by `make build` from rtl/hl_ctrl.sv
   * - Extracted netlists
     - build/signoff/hoard_latch/netlists/ after `signoff run signoff/hoard_latch.toml`
     - capacitance only, extracted by Magic from the drawn blocks
   * - Verilog model
     - tb/hoard_latch.sv
     - behavioural view around the controller's RTL, with no timing of the array (doc/logic.rst)
   * - Layout
     - build/gds/ after `make build`, one GDS a block
     - the blocks are drawn and checked one by one; the macro's top level and the wires between the blocks are not
       drawn

The Verilog model returns X where the transistors would give no defined result: a read with no row or with two
rows selected, a read during a write, a word line on bitlines that are not driven, and Q until the first read.
It has no timing of the array, so a read pulse too short for the transistors still reads correctly in it.

Operation rules
---------------

SPEED may change only in a cycle with CE low, fast mode may be selected only while VDD is at least 1.62 V, and
the supply may move only while the macro is idle. Q is undefined after power-up until the first read. One rising
CLK edge with CE low resets the controller. The access ends (SE and PCH_B back low) within 90 % of the minimum
CLK high time at every corner with every block extracted, which the project rows access_end_fast and
access_end_lp hold, and a fast-mode write ends within 90 % of it (write_end_fast). The testbenches clock fast
mode at 10 ns with 5 ns high and low-power mode at 50 ns with 25 ns high. The fast-mode high time is published
0.5 ns longer than the benches run it.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Sizing
   * - hl_bitcell
     - spice/hl_bitcell.sp
     - pull-up 0.42/0.35 um, pull-down 0.84/0.5 um, access 0.6/0.35 um, read buffers 0.42/0.35 um
   * - hl_array
     - spice/hl_array.sp
     - 16 x 16 cells, typed out by spice/gen_array.py
   * - hl_precharge
     - spice/hl_precharge.sp
     - two 0.6/0.15 um PMOS and a 0.42/0.15 um equaliser
   * - hl_write_driver
     - spice/hl_write_driver.sp
     - 72/0.15 um PMOS and 20/0.15 um NMOS on each bitline
   * - hl_sense_amp
     - spice/hl_sense_amp.sp
     - StrongARM latch, input pair 1.5/0.5 um, low-vt latch PMOS 0.42/0.35 um, 1/0.15 um tail switched only
       after the precharge and equalisers are released, two inverters on each output
   * - hl_dout_latch
     - spice/hl_dout_latch.sp
     - NAND set-reset latch and a 1.5/0.25 and 0.55/0.15 um Q inverter
   * - hl_decoder
     - spice/hl_decoder.sp
     - NAND2 predecode, NOR2 row select, 10/0.25 um WL pull-up, 13.44/0.5 um RWLB tail, 6/0.15 um RWLB pull-up off
       while WDEN, 0.42/1 um keeper
   * - hl_ctrl
     - rtl/hl_ctrl.sv
     - capture latches, start gate, fast and low-power replica chains of inv_1, kept output drivers
