Bit-cell array layout
=====================

The array is the only drawn block of hoard-latch. layout/hl_array.py draws one cell, hl_bitcell, and places it
16 by 16 into build/gds/hl_array.gds under the top cell hl_array (``make build`` runs it). The ordinary logic
rules of SKY130 apply: the layout carries no SRAM marker and no rule exception, and it is clean in Magic's full
rule deck and in the kit's KLayout deck. Magic's extraction matches spice/hl_array.sp in netgen, device sizes
included. signoff/hl_array.toml signs the array off as a block of kind analog, and signoff/hoard_latch.toml
simulates it extracted (capacitance only) in the macro benches.

.. figure:: hl_array_layout.png

   The whole array (top) and its first two rows and columns drawn eight times larger (bottom), made by
   doc/plot_layout.py from build/gds/hl_array.gds.

Cell
----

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
-----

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
--------------

Every pair of rows shares one n-tap on the cell axis and two p-taps in the gaps beside the n-well, all on the
supply edge and tied to the supply lines through their own contacts. No device is more than about 2 um from a
tap of its well, against the 15 um of the latch-up rules. The n-well is one strip down each column, continuous
across all rows, so no well spacing arises between rows.

Symmetry
--------

The two halves are mirror images for all eight devices, the bitline and row-ground contacts, the word-line
poly and the supply contacts, so BL and BLB, the two read buffers and the two access devices see the same
wiring. The cross-coupling alone cannot be mirrored, because the wire from Q to the right-hand gate and the wire
from QB to the left-hand gate must cross. Q crosses the axis in metal 1 to the right gate contact, and QB runs
back in local interconnect over both pull-up gates. Extraction gives 1.51 fF of wiring on Q and 1.32 fF on QB.

Extracted line capacitance
--------------------------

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

hl_dout_latch is 6.82 by 4.70 um. The n devices sit in a row above the p-tap and VSS rail, the p devices in a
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
     - 1.88, 2.36
   * - Q
     - 0.88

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
