Layout
======

Every block of hoard-latch but the controller is drawn by a gdstk script in layout/ (``make build`` runs them
into build/gds/): the bit-cell array, the precharge, the sense amplifier, the output latch and the write driver of
a column slice, and the row decoder. The ordinary logic rules of SKY130 apply, with no SRAM marker and no rule
exception, and every block is clean in Magic's full rule deck and in the kit's KLayout deck, and matches its
schematic in netgen, device sizes included. The controller is built from kit cells and has not been through a
placement flow.

signoff/hl_array.toml checks every drawn block (drc, lvs, pex) and simulates its checkerboard with all of them
extracted (capacitance only), and every macro bench of signoff/hoard_latch.toml simulates every drawn block
extracted as well. ngspice holds close to 1 MB for each kit transistor and each drawn finger is one, so the
decoder and the write driver draw every device in one to three fingers. A macro run with every block extracted
then holds 3.6 GB.

Bit-cell array
--------------

layout/hl_array.py draws one cell, hl_bitcell, and places it 16 by 16 into build/gds/hl_array.gds under the top
cell hl_array.

.. figure:: hl_array_layout.png

   The whole array (top) and its first two rows and columns drawn eight times larger (bottom), made by
   doc/plot_layout.py from build/gds/hl_array.gds.

Cell
~~~~

Word lines and row grounds run along a row (x), bitlines and supplies along a column (y). The cell is split at
its vertical axis into a BL half and a BLB half. From the outer edge to the axis, each half holds the read
buffer, one diffusion strip with the access device below the pull-down, a gap that holds the storage gate's
contact and a p-tap, and the pull-up inside the n-well that runs down the middle of the column. One poly line
per half is the gate of the read buffer, the pull-down and the pull-up, so each storage node drives its three
gates without a contact.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Drawn
   * - Xaq, Xaqb (access)
     - 0.6 / 0.35
     - lower part of the strip, gate on the word-line poly
   * - Xpdq, Xpdqb (pull-down)
     - 0.84 / 0.5
     - upper part of the strip, source on the supply edge
   * - Xrbl, Xrblb (read buffer)
     - 0.42 / 0.35
     - own strip at the outer edge, drain on BL, source on RWLB
   * - Xpuq, Xpuqb (pull-up)
     - 0.42 / 0.35
     - n-well strip beside the axis, source on the supply edge

The lower edge of the cell (y = 0) carries the access devices' bitline contacts, and the upper edge
(y = 1.58 um) carries the pull-down and pull-up sources, the p-taps and the n-tap. Both edges are shared with
the mirrored neighbouring row. The read buffer's bitline contact sits just below its gate and reaches the
shared bitline contact through local interconnect, which keeps its drain junction small.

.. list-table::
   :header-rows: 1

   * - Line
     - Layer
     - Width (um)
     - Contacts
   * - BL, BLB
     - metal 2, along the column over the access strip
     - 0.26
     - one via stack per two cells on the shared contact
   * - WL
     - poly gate line under both pull-ups, strapped by metal 1 along the row
     - 0.35 poly, 0.23 metal 1
     - one poly contact per cell on the axis
   * - RWLB
     - metal 3 along the row, centred in the cell
     - 0.33
     - one stack (local interconnect to metal 3) per read buffer
   * - VDD
     - metal 2 on the cell axis, metal 3 strap above the last row
     - 0.26 (0.6 strap)
     - pull-up sources and n-tap, once per two rows
   * - VSS
     - metal 2 over each p-tap (two per cell), metal 3 strap below the first row
     - 0.26 (0.6 strap)
     - pull-down sources and p-taps, once per two rows

Array
~~~~~

Odd columns are mirrored about their left edge and odd rows about their lower edge, so neighbours share the
bitline contacts, the supply contacts and the taps. Both ends of each column are bitline edges, where the shared
contact is half outside the last row. In odd columns the BL half lies on the right.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cell pitch along a row (x)
     - 6.82 um
   * - cell pitch along a column (y)
     - 1.58 um
   * - cell area
     - 10.78 um2
   * - array, cells only
     - 109.12 by 25.28 um, 2759 um2, 10.78 um2 a bit
   * - array with the supply straps (signoff figure hl_array.area_um2)
     - 109.12 by 27.08 um, 2955 um2, 11.54 um2 a bit

Every port is labelled on metal in the top cell with the schematic's name: BL0 to BL15 and BLB0 to BLB15 on
metal 2 inside the first row, WL0 to WL15 on metal 1 and RWLB0 to RWLB15 on metal 3 at the left edge, VDD and
VSS on their metal 3 straps.

Taps and wells
~~~~~~~~~~~~~~

Every pair of rows shares one n-tap on the cell axis and two p-taps in the gaps beside the n-well, all on the
supply edge and tied to the supply lines through their own contacts. No device is more than about 2 um from a
tap of its well, against the 15 um of the latch-up rules. The n-well is one strip down each column, continuous
across all rows, so no well spacing arises between rows.

Symmetry
~~~~~~~~

The two halves are mirror images for all eight devices, the bitline and row-ground contacts, the word-line
poly and the supply contacts, so BL and BLB, the two read buffers and the two access devices see the same
wiring. The cross-coupling alone cannot be mirrored, because the wire from Q to the right-hand gate and the wire
from QB to the left-hand gate must cross. Q crosses the axis in metal 1 to the right gate contact, and QB runs
back in local interconnect over both pull-up gates. Extraction gives 1.51 fF of wiring on Q and 1.32 fF on QB.

Extracted line capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~

The wiring capacitance of each line is the sum of every extracted capacitor that touches it, to ground or to
another net, from ``signoff extract signoff/hl_array.toml hl_array`` (build/extracted/hl_array.spice, Magic,
capacitance only), read by ``python3 layout/line_caps.py build/extracted/hl_array.spice BL BLB WL RWLB``. The
table gives the largest line of each kind beside the estimate that the macro placed on each line before the array
was drawn, from a 5.0 by 3.0 um cell pitch. The macro benches now simulate the extracted array instead.

.. list-table::
   :header-rows: 1

   * - Line
     - Extracted wiring
     - Estimate replaced
   * - bitline (BL1, BLB0)
     - 9.02 fF, 9.06 fF
     - 7.7 fF
   * - word line (WL1)
     - 38.8 fF
     - 12.8 fF
   * - row ground (RWLB0)
     - 26.3 fF
     - 14.4 fF

The word line's largest parts are its coupling to the storage nodes of its own cells (9.9 fF) and to the
neighbouring row's word line across the shared bitline edge (9.8 fF), where the two poly lines run 0.28 um
apart. About half of the row ground's wiring is coupling to the two neighbouring row grounds (12.7 fF), or to a
supply strap in the first and last rows, and those sit at VDD while a row is read. The devices' junction and gate
capacitance comes on top of these figures. It was not measured here.

Periphery devices
-----------------

The periphery scripts draw their transistors through layout/devices.py, which also holds the layer table, snap,
rect and label that hl_array.py uses. A MOSFET is a diffusion strip with vertical poly fingers. Every
source/drain column carries its own contacts under a vertical local-interconnect strip, and the fingers are
either joined by a poly bar with one contact above or below the strip, or left for the caller to contact. Taps
are strips of contacts under local interconnect, and a via stack runs from local interconnect up to metal 4.
Two spacings there are wider than the minimum that the KLayout deck asks for, because Magic's full deck needs
them: a poly contact is kept 0.235 um from p diffusion (licon.9 with psdm.5a), and a tap is kept 0.27 um from
diffusion of the other type.

Precharge
---------

hl_precharge is 6.82 by 2.10 um, one column pitch wide. It contains a row of three PMOS devices in one n-well
above an n-tap under the VDD rail. The two precharge devices sit under their own bitlines with their sources
toward the axis, and the equaliser sits on the axis. The bitlines pass through the block on metal 2 at the x
positions of column 0 of the array (1.225 and 5.595 um from the left edge), so the block can abut the array
below column 0, and metal 1 links each bitline to its side of the equaliser. The well stops 0.46 um below the
top edge, which keeps it 1.36 um from the array's wells when the block abuts the array's VSS strap.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Shape
   * - BL, BLB
     - metal 2, 0.26 um
     - vertical through the whole block
   * - PCH_B
     - metal 1, 0.23 um
     - rail along the top, over the three gate contacts
   * - VDD
     - metal 1, 0.48 um
     - rail along the bottom, over the n-tap

The block holds no p-tap, because it has no VSS port. Its only substrate is the strip above the well under the
gate contacts, and it must be tied by a neighbouring block.

Output latch
------------

hl_dout_latch is 6.82 by 4.30 um. The n devices sit in a row above the p-tap and VSS rail, the p devices in a
row below the n-tap and VDD rail, and a routing channel between them holds the poly links and the gate
contacts. The set gate is drawn on the left and the reset gate is its mirror image on the right. In each, the
input gate is the outer finger and the feedback gate the inner one, and the output leaves on metal 1 down the
outer edge. The Q driver sits on the axis with its two p fingers and its n device on one poly net. The
cross-coupling uses two metal 1 tracks in the channel: QI runs below the contact row to the reset gate, and QBI
runs above it to the set gate and the driver.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Shape
   * - SAOB, SAO
     - metal 2, 0.26 um
     - vertical from the top edge to the input gate contact, 0.86 um from either edge
   * - Q
     - metal 2, 0.26 um
     - vertical from the driver down to the bottom edge, on the axis
   * - VDD, VSS
     - metal 1, 0.48 um
     - rails along the top and the bottom, over the taps

Extraction (``signoff extract signoff/hl_array.toml hl_precharge hl_dout_latch``, capacitance only) gives the
wiring below, summed over every capacitor that touches a net.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - BL, BLB in hl_precharge
     - 0.90 each
   * - PCH_B
     - 1.44
   * - QI, QBI
     - 1.78, 2.24
   * - Q
     - 0.85

Row decoder
-----------

hl_decoder is 67.71 by 63.13 um (4274 um2). Its row cell, hl_decoder_row, is 49.50 by 3.16 um, two row pitches
tall, and holds one row's nor2 select, the WL and read nand2 gates, the pull-up gate nand2, the tail inverter,
the RWLB pull-down, pull-up and keeper, and the WL driver. Every device of the row is one finger with its gate
running along the row, so that its width lies along x: the n devices are strips on the VSS rail and the p
devices strips on the VDD rail, and a vertical poly column joins the n and p gates of a stage and carries its
contact. The extracted decoder holds 413 transistors against 410 in the schematic. The cell is placed sixteen
times in a column, mirrored in alternate rows so that neighbours share the VSS and VDD rails and their taps.
The column runs from 25.28 um below the array's first row to the top of its last row, and a fan-out on the
right brings each cell's WL and RWLB to its row. The predecoders and the WDEN inverter sit in one band below the
rows, one finger a device.

A cell of one row pitch was not used. Its n and p devices would have to stand side by side in separate well
strips, about 90 um long, and about ten nets would share three metal 1 tracks. The cell is at twice the pitch
instead, and its 16 rows take 50.6 um of height beside the array and the column circuits below it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Drawn
   * - select (nor2)
     - XPSA, XPSB, XNSA, XNSB
     - left edge, PLB and PHB from the address lanes; the two p devices share one strip
   * - WL and read nand2
     - XPWA to XNWB, XPRA to XNRB
     - series pairs share one strip
   * - pull-up gate nand2, tail inverter
     - XPUA to XNUB, XPTG, XNTG
     - WDENB lane over the nand2's right gate
   * - RWLB pull-down
     - XNTAIL
     - one 6.72 um strip on the VSS rail, TG on its gate at the left end
   * - RWLB pull-up, keeper, WL pull-up
     - XPUP, XPKEEP, XPWL
     - strips on the VDD rail above and beside the pull-down
   * - WL pull-down
     - XNWL
     - right edge

Inside the cell, metal 1 carries the rails, four tracks for source and drain nets and the gate links. Metal 3
carries the nets between stages on three tracks (SEL and then PUG, WLB, and RDB and then RWLB), and metal 2
only runs vertically: the links from the n drains to the p drains, the drops from metal 3 to the gates, the
supply straps and the lanes of WLEN_W, WLEN_R and WDENB, which cross every row above their own gate contacts.
The address lanes PL0B to PL3B and PH0B to PH3B run on metal 2 at the left edge, and each row takes PLB on
metal 1 and PHB on metal 3 from its own pair of lanes, the row index being four times the PH index plus the PL
index, as in the schematic. Every p-tap and
n-tap sits in a gap between devices on the rail it feeds. The device farthest from a tap is about 7.6 um away.

The fan-out gives each row two metal 2 columns at a pitch of 0.42 um, the top row nearest the cells. WL leaves
the cell on metal 1 and RWLB on metal 3, both 0.82 um from the cell's VSS edge, and each reaches the right edge
at the array's position of its row, WL on metal 1 0.385 um from the row's bitline edge and RWLB on metal 3
centred in the row. The right edge is x = 67.71 um and the rows keep the
array's y, so the block abuts the array's left edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Shape
   * - WL0 to WL15
     - metal 1, 0.26 um
     - right edge, on the array's word-line strap
   * - RWLB0 to RWLB15
     - metal 3, 0.33 um
     - right edge, on the array's row ground
   * - A0, A1 (A2, A3)
     - metal 3, 0.33 um
     - first and third address tracks under the low (high) predecoder
   * - WLEN_W, WLEN_R, WDEN
     - metal 2, 0.28 um
     - vertical, ending at the bottom of the block
   * - VDD, VSS
     - metal 3, 0.6 um
     - straps across the block between the rows and the predecoders

Extraction (``signoff extract signoff/hl_array.toml hl_decoder``, capacitance only) gives the wiring below,
summed over every capacitor that touches a net. The fan-out makes the word lines and row grounds of the lower
rows the longest.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - WL0, WL15
     - 9.6, 4.1
   * - RWLB2, RWLB15
     - 10.3, 5.3
   * - WLB, TG in row 0
     - 8.9, 1.9
   * - SEL, RDB, PUG in row 0
     - 3.3, 3.3, 3.5
   * - PL0B to PL3B, PH0B to PH3B
     - 18.4 to 28.0
   * - WLEN_W, WLEN_R, WDENB
     - 21.8, 20.0, 23.1

Sense amplifier
---------------

hl_sense_amp is 6.82 by 18.36 um. The two halves are mirror images about the column axis: DECIDE, X, DRIVE and
SAO lie on the BLB side (right), their complements on the BL side (left). From the bottom edge up, the block
contains the output inverters between a p-tap and an n-tap, the latch row, a channel, the latch n row, the
precharge well, the input pair with its tail, and the control chain between a p-tap and an n-tap.

The latch row holds, per side, the latch PMOS and the buffer PMOS on one diffusion with a shared VDD column.
Each node's drain column lies next to the axis and runs straight up in local interconnect through the channel
and the latch n row, where the latch NMOS is one 2 um finger with the node as its inner column, into the
precharge well. The latch PMOS and NMOS share one poly gate line through the channel, and so do the buffer
PMOS and NMOS beside them. The buffer outputs drop on metal 2 to the output inverters.

The precharge well holds two rows on the same three RELEASE gates, contacted once on the axis: DECIDE's
precharge and equaliser below, X's above. X reaches its row from the latch NMOS on metal 1. The equaliser gates
are low-vt, and the precharge gates keep 0.415 um from their implant (lvtn.3b in Magic's deck). The well has its
own n-tap, and the latch n row has p-taps at both ends.

In the channel, each node first reaches its own buffer gate in local interconnect, and above that lies one
row with the contacts of both latch gates. The cross-coupling is the one part that is
not mirrored: DECIDE runs on a metal 1 track just below the gate contacts, from its drain column to the left
latch gate, and DECIDE_B on a track just above them to the right one. Each track steps by the same height onto
its gate contact, so both nets have the same shapes, and only the order of the tracks differs.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Shape
   * - BL, BLB
     - metal 2, 0.26 um
     - vertical from the top edge down to the input pair's gate contacts, at 1.225 and 5.595 um
   * - SAOB, SAO
     - metal 2, 0.26 um
     - vertical from the bottom edge up to the output drains, at 2.625 and 4.195 um
   * - SE
     - metal 3, 0.40 um
     - horizontal across the block at y = 15.64 um
   * - VDD, VSS
     - metal 2, 0.26 um
     - vertical straps through the whole block, 2.78 and 3.18 um from the axis on each side

Extraction (``signoff extract signoff/hl_array.toml hl_sense_amp``, capacitance only) gives the wiring below,
summed over every capacitor that touches a net. DECIDE and DECIDE_B carry 0.67 fF between them.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - DECIDE, DECIDE_B
     - 1.77, 1.75
   * - RELEASE
     - 2.50
   * - X, XB
     - 0.98 each
   * - SE_TAIL
     - 1.37
   * - DRIVE, DRIVE_B
     - 1.26 each

Write driver
------------

hl_write_driver is 6.82 by 62.1 um. Its output devices are drawn as few tall fingers across the column: each
pull-down is two fingers of 11 um and each pull-up three fingers of 30 um, so that the extracted block holds 36
transistors against 26 in its schematic. Metal 1 bars join each terminal, the supply bars to the edge straps
and the bitline bar to its metal 2 bitline. The logic of each side (the NAND of WDEN with D or DB, the
pull-up's gate driver and the skewed inverter that turns the pull-down on from the pull-up's gate) sits in two
stripes that are mirror images in y around a shared n-tap. The bitlines run through the whole block on metal 2
and pick up about 33 fF of wiring each, twice the 15.2 fF of the first drawing, because the block is taller.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Shape
   * - BL, BLB
     - metal 2, 0.26 um
     - through the whole block, at 1.225 and 5.595 um
   * - D, WDEN
     - metal 3, 0.4 um
     - rails across the column over the channels of the write-one and write-zero stripes
   * - VSS, VDD
     - metal 2, 0.26 um
     - down both edges through the whole block, at the x positions of hl_sense_amp

Extraction (``signoff extract signoff/hl_array.toml hl_sense_amp hl_write_driver``, capacitance only) gives the
wiring below, summed over every capacitor that touches a net.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - DECIDE, DECIDE_B
     - 3.69, 3.68
   * - X, XB
     - 1.65, 1.65
   * - DRIVE, DRIVE_B
     - 1.06, 1.06
   * - SAO, SAOB
     - 0.61, 0.61
   * - BL, BLB in hl_sense_amp
     - 1.67, 1.67
   * - BL, BLB in hl_write_driver
     - about 33 each
