hoard-latch datasheet
=====================

hoard-latch stores 16 words of 16 bits in differential 8T cells on SKY130. A read pulls the selected row's
ground RWLB low for a short pulse, so each column's read buffer discharges one bitline of a precharged pair
while the storage nodes stay isolated from the bitlines. The split is held on the floating bitlines, a
cross-coupled sense amplifier resolves it after RWLB is back high, and an output latch holds Q until the next
read. A write drives both bitlines of every column from the data word and pulses the selected word line. All
timing comes from a replica chain of kit inverters with one section for each mode.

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

The temperature range is 0 to 70 C. The controller runs exactly one access for each CLK high phase, and its
capture latches open again when CLK falls, so CLK must stay high until the access has ended. The access ends
(SE and PCH_B back low) within 90 % of the minimum high time at every corner on the extracted array, which the
project rows access_end_fast and access_end_lp hold. The testbenches clock fast mode at 10 ns with 5 ns high and
low-power mode at 50 ns with 25 ns high, with every input changed 10 % of a cycle after CLK falls and held until
10 % of a cycle after the next falling edge. The fast-mode high time is published 0.5 ns longer than the benches
run it, to leave room for the wiring of the drawn decoder and write driver, which the macro benches still
simulate from their schematics. Setup and hold times shorter than that were not characterised.

SPEED may change only in a cycle with CE low, fast mode may be selected only while VDD is at least 1.62 V, and
the supply may move only while the macro is idle. Q is undefined after power-up until the first read. One rising
CLK edge with CE low resets the controller.

Timing and power
----------------

The figures are listed with their limits, worst corner and source in the results table of the README. The
published figures beside the specification's rows come from the same CI run (commit af6e8cf), with the array,
precharge, sense amplifier and output latch extracted from their layouts and the decoder and write driver on
their schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Value
   * - standby current a bit, whole macro, CLK low
     - 1.4 V, ff_hot
     - 121 pA
   * - read energy, low-power mode
     - 1.2 V, tt
     - 3.56 pJ
   * - read energy, fast mode
     - 1.8 V, tt
     - 7.95 pJ
   * - write energy and peak supply current, low-power mode
     - 1.2 V, tt
     - 15.9 pJ, 8.15 mA
   * - write energy and peak supply current, low-power mode
     - 1.2 V, sf_cold
     - 25.6 pJ, 6.99 mA
   * - write energy and peak supply current, fast mode
     - 1.8 V, tt
     - 33.0 pJ, 29.1 mA
   * - write energy and peak supply current, fast mode
     - 1.98 V, ff_hot
     - 37.3 pJ, 36.1 mA

The energies are the macro's own supply charge over one whole cycle, from the access's input change to the
next one. Write energy is high because every unselected cell connects its row ground to one bitline through
its conducting buffer, and while the bitlines are driven the row grounds are held only by keepers, so current
flows from each driven-high bitline through two buffers into a driven-low one. The drive now ends two chain
stages after the word line, which cut the low-power write energy at tt from 29.8 to 16.1 pJ (15.9 pJ now), but in fast mode most
of the write energy is still this bridge.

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
     - 6.82 by 4.70 um
     - 32.1 um2
   * - hl_write_driver
     - 6.82 by 36.97 um
     - 252.1 um2
   * - hl_decoder
     - 76.52 by 63.13 um
     - 4830 um2

The wires between the blocks (PCH_B, SE, WDEN and the write data along the column slices) are not drawn and
stay estimated from these dimensions, with the controller below the decoder beside the first column slice.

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
