Design notes
============

Each note records a failure met while the first netlist was built, with its cause and the fix that is now in
the design. The figures come from single runs of the named bench on the schematic at the named corner.

Write driver too weak against the unselected buffers
----------------------------------------------------

With a 6/0.15 um output NMOS the fought low bitline sat at 247 mV at ff_hot, 1.98 V, because each minimum read
buffer at L 0.35 um carries 148 uA there and 15 of them sink into one bitline. The NMOS was raised to 20 um
and the PMOS to 72 um at L 0.15 um. The short PMOS is acceptable only because both its ends sit at VDD in hold.

Slow flip with high-threshold pull-ups
--------------------------------------

An hvt pull-up at 0.42/0.5 um took 3.0 ns at 1.2 V, tt, to bring the rising node to 90 %, because the access
device only passes VDD minus a threshold and the pull-up finishes the flip. A standard pfet_01v8 at 0.42/0.35 um
flips in 1.4 ns, costs 40 to 65 mV of write margin at fs_hot, and leaves the hold leakage far below its limit.

Sense amplifier offset from its precharge and latch devices
-----------------------------------------------------------

The first amplifier gated its tail directly from SE and had an offset sigma of 16 to 19 mV at 1.2 V. The small
SAO and SAOB precharge PMOS contributed about 0.9 mV of offset per mV of their threshold, because the input pair
already conducted while SE was rising. The tail is now driven through two inverters, and low-threshold
equalisers open last. The latch PMOS at 2/0.5 um then carried about 1.2 mV per mV; a narrower tail and latch
PMOS at L 1 um brought that to about 0.1, and sigma to about 9 mV at tt.

Read pulse eaten at 1.2 V
-------------------------

Synthesis built WLEN_R as a nor4_1 ahead of a buf_8. Its four series PMOS delayed the rising edge by 1.4 ns
while the falling edge stayed fast, so the pulse shrank from 1.4 to 0.5 ns and the tail never turned on.
WLEN_R and SE are now gated inside kept and2b_4 and and3b_4 drivers.

Slow row-ground release
-----------------------

The read NAND's PMOS at L 0.25 um and a 3 um tail-gate NMOS held the tail on for about 180 ps after WLEN_R fell.
Those PMOS are at L 0.15 um (they are on in hold, so leakage is unchanged) and the NMOS is 4 um, which brought the
release from 360 to 245 ps at tt.

Off PMOS leakage
----------------

A pfet_01v8 at L 0.15 um leaks about 10 nA/um at 1.4 V, ff, 70 C, against about 2 pA/um at L 0.25 um. In the
decoder every PMOS that is off in hold is therefore at L 0.25 um. The sense amplifier's tail-driver PMOS and the
output latch's NAND and Q-driver PMOS were first drawn at L 0.15 um, and the standby bench measured 2.0 nA a bit
at ff_hot. They are now at L 0.25 um, widened to keep their drive, and the standby is 148 pA a bit.

Write time past its limit at the cold corners
---------------------------------------------

The first controller took 13.7 ns from CLK to the last flipped cell at 1.2 V, ss_cold. A weak and3b_1 made the
start signal (go) for seven loads, 3.9 ns after CLK, an o2111a_1 gate delayed WLEN_W by a further 2.7 ns, and WL
rose only 10.9 ns after CLK. The start gate is now a kept and3b_4, WDEN and WLEN_W come from kept and2_4 and
and3b_4 drivers, the clock buffer is a clkbuf_8, and the word line rises with WDEN instead of after a chain
delay. The write now ends at 9.1 ns at ss_cold and 9.4 ns at sf_cold.

Read pulse too long for the read energy
---------------------------------------

With a six-stage read pulse the falling bitline swung 770 mV at 1.8 V, tt, past the unselected buffers'
turn-on, and the read took 8.6 pJ. The fast pulse is now one stage, from the inverted tap of the chain, and the
low-power pulse two stages. An energy breakdown at tt, 1.8 V (separate supplies for each block in a scratch copy)
then gave 3.1 pJ for the controller, 3.0 pJ for the sense amplifiers, 0.8 pJ each for the precharge and the
output latches and 0.6 pJ for the decoder. The data capture latches are now closed ahead of a read, which took
the read from 8.3 to 7.6 pJ.

Standby measured across a clock edge
------------------------------------

The first standby bench averaged the supply current over half a cycle that held a rising CLK edge, and read
32 nA a bit. The bench now averages while CLK is low between a falling and the next rising edge.

Operating point of the whole macro
----------------------------------

The operating point of the macro, with its latches and 256 preloaded cells, was still in gmin stepping after
15 minutes. The macro benches therefore start the transient from the preloaded cells with uic, and their first
cycle, with CE low, resets the controller.

Write margin from a slow ramp
-----------------------------

The .dc sweep of the selected word line needed gmin stepping at every point and ran for more than 25 minutes for
one sample. The write-margin bench now ramps the word line at 6 mV/ns in a transient and takes the trip where
the cell's nodes cross. It runs in about 25 s and reads 397 mV at tt, against 421 mV from the .dc sweep, so the
ramp errs towards less margin.

Low-power bitline swing at ss_cold
----------------------------------

At 1.2 V the replica chain slows more at ss_cold than the read buffers do, so a pulse long enough at ff_hot
lets the falling bitline swing further at ss_cold. Two pulse widths were run on the schematic. With two chain
stages the swing at SE was 678 mV at ss_cold (the project's limit is 600 mV) and the split 215 mV at ff_hot.
With one stage, from the inverted tap, the swing fell to 422 mV at ss_cold but the split at ff_hot fell to
47 mV, too close to six offset sigmas (about 45 mV). The two-stage pulse is kept, because the split is a locked
goal and the swing costs only read energy.

A third attempt looked for a pulse between one and two stages by drawing the two pulse stages of the
low-power section as inv_4 instead of inv_1 (scratch branch, not kept, with the array, precharge, sense
amplifier and output latch extracted, ``signoff sim signoff/hoard_latch.toml read_lp --corner ss_cold,ff_hot
--at vdd=1.2``). The swing at ss_cold stayed at 704 mV, and the split at ff_hot grew from 218 to 274 mV. The
stronger stages load the chain's start gate four times as heavily, so the pulse did not get shorter where it
had to. Between one and two inv_1 stages the swing at ss_cold and the split at ff_hot move together (422 and
47 mV, 704 and 218 mV), and any gate-delay pulse that brings the swing under 600 mV at ss_cold leaves the split
at ff_hot below about 170 mV, with the ratio of the two set by how differently the chain and the read buffers
slow down at 1.2 V. A fourth attempt took the low-power pulse from the first stage through an inverting input
of an or4bb_1, with two inv_1 gates on that stage as its only extra load (same bench and corners). It gave
702.5 mV at ss_cold and 218 mV at ff_hot, the figures of the two-stage pulse, so the swing at ss_cold did not
move between these three pulses while the split at ff_hot did. Meeting both needs a pulse ended by a replica
bitline, which tracks the read current instead of the gate delay and is a change of architecture. The row
stays unmet in signoff/pending with its best figure, 704 mV at ss_cold, 1.2 V.

Initial conditions lost on the extracted array
----------------------------------------------

The first macro run on the extracted array stopped at parsing with an .ic syntax error. The benches preloaded
the cells through the hierarchy (v(xdut.xarray.xr0c0.q)), and Magic writes the array flat, with the inner nets
named xr0c0_q. The array generator now writes the schematic array flat as well, device by device from
spice/hl_bitcell.sp, and names each cell's inner nets as the extraction does. The benches preload and probe
xdut.xarray.xr0c0_q, which both views have, and LVS still matches.

Word line three times its estimate
----------------------------------

The extracted word line carries 38.8 fF of wiring against the 12.8 fF estimated before the array was drawn,
because the poly word line couples to its own cells' storage nodes (9.9 fF) and runs 0.28 um from the next
row's word line across the shared bitline edge (9.8 fF). The estimate had counted only metal over field. The
decoder's word-line driver sees the extracted figure in every macro bench now. The read_fast run at ss_cold,
1.62 V on the extracted array (commit 0655073, ``signoff sim signoff/hoard_latch.toml read_fast --corner
ss_cold --at vdd=1.62``) gave an access time of 4.41 ns, against 4.26 ns at the same corner in the last sign-off
run on the schematic.

Pull-up fault lost its effect
-----------------------------

Once the macro simulated the extracted array, the planted pull-up fault, which shortened the pull-ups in
spice/hl_bitcell.sp only, no longer reached any simulation. The patch now shortens the drawn pull-up gate in
layout/hl_array.py as well, and its build step redraws the array and retypes spice/hl_array.sp, so LVS
still matches in the faulted copy. There, hold leakage at ff_hot, 1.4 V reads 1132 pA a bit (limit 1000 pA)
on the extracted array.

Write time at sf_cold on the extracted array
--------------------------------------------

On the extracted array the write at sf_cold, 1.2 V took 10.89 ns against the 10 ns limit (write bench, commit
06f5f85). The 4 um word-line pull-up took 1.3 ns to bring WL15 from 10 to 50 %, and the word line stalled near
0.87 V while the bitlines were pulled down. The pull-up was widened to 10 um at L 0.25 um, with its gate drivers
scaled to turn it off in time, and the write then took 9.85 ns. The rest of the write time is the cell's own
pull-up bringing the rising node from about 0.4 V to 90 %.

Bitline fight when the drive ended with the word line
-----------------------------------------------------

With WDEN ended at the word-line tap itself, the write drivers let go while the selected word line was still
above 10 %, and the driven bitlines drifted 112 mV off their rails at ff_hot, 1.98 V (checkerboard, commit
06f5f85), against the 100 mV limit. The drive is now held two chain stages past the word-line tap, which gave
47 mV. The hold costs about 1.1 pJ a write at tt, 1.2 V.

Systematic offset from the output latch
---------------------------------------

The output latch loads the amplifier's two outputs unequally, according to the state it holds. With no
mismatch at ff_hot, 1.98 V the offset was +17.5 mV, and -17.5 mV with the latch's state reversed, against
0.0005 mV with the latch's inputs tied off. Two inverters on each side now keep the latch's load off the
deciding nodes, and both states give -0.0025 mV. The sense amplifier's decision in sa_offset is read from the
deciding nodes for the same reason: read from the outputs, a known +20 mV shift read back as -17.0 mV at tt,
1.2 V.

Read energy on the extracted array
----------------------------------

Once the energy window held the read's own address change, a read cost 8.13 pJ at tt, 1.8 V on the extracted
array, above the 8 pJ limit. Supply currents measured block by block in a copy of the energy deck gave 2.8 pJ
for the controller, 3.0 pJ for the sense amplifiers, 0.77 pJ for the decoder, 0.74 pJ for the precharge and
0.77 pJ for the output latches. The PCH_B driver alone took 0.47 pJ, because the precharge was sized for a
0.5 ns full-swing restore that no cycle needs. The write drivers' drains cost almost nothing on a read, because
the read buffers remove a fixed charge whatever the bitline capacitance: with the write driver's outputs at a
quarter of their width the read took 0.07 pJ less and the bitline swung 730 mV. The precharge devices were
reduced to 0.6 um with a 0.42 um equaliser, which restore a written bitline to 95 % in 1.5 ns at sf_cold,
1.62 V, and the Q driver to 1.5 and 0.55 um. The read then took 7.78 pJ.

Undecided offset samples at 1.2 V
---------------------------------

Once the offset bench failed a sample that stayed undecided at the end of the SE window, sample 12 at fs_hot,
1.2 V failed: splits between 4.8 and 16.3 mV around an offset of 9.5 mV were still undecided when SE fell. The
deciding nodes were heavily loaded and regenerated slowly, and at 1.2 V both of them stall near half the supply,
where a standard PMOS is barely on. The input pair was narrowed to 1.5/0.5 um, the latch PMOS became low-vt
0.42/0.35 um devices (they carry no current in hold, because both nodes sit at VDD), and the tail was widened to
1 um. All 30 samples then resolved, and the known-shift test at 1.2 V decided down to 0.35 mV from the offset.
A latch NMOS narrowed to 1/0.25 um for energy nearly doubled the offsets, because a shift on it reaches the
offset at about 0.7 of its size, so it stays at 2/0.25 um.

The narrower amplifier takes 163 fJ a read at tt, 1.8 V, against 248 fJ, and the macro's read energy fell to
7.16 pJ (energy bench, tt, 1.8 V, extracted array). Offset sigma rose from about 9 to at most 15 mV, against
splits of more than 150 mV at every corner.

Drawn sense amplifier too slow and too costly
---------------------------------------------

The first drawing of the sense amplifier put 3.7 fF of wiring on each deciding node, 1.05 fF between them and
3.6 fF on RELEASE. Simulated extracted in the macro, beside the drawn precharge and output latch, it took the
access at ss_cold, 1.62 V from 4.38 to 4.84 ns and the read at tt, 1.8 V from 7.42 to 8.40 pJ, and at fs_hot,
1.2 V the offset bench found no clear decision within the sense window in 9 of 10 samples. The bitlines had
settled 0.6 ns before SE rose at ss_cold, so SE now fires two chain stages earlier in both modes and its window
is two stages longer, with the read ending where it did. The amplifier was redrawn with the latch, its precharge
devices and the output buffers' gates side by side, which brought the deciding nodes to 1.8 fF, RELEASE to 2.5
fF and X and XB to 1.0 fF. The RWLB pull-down, whose 12 um2 gate the row's tail inverter charged on every read,
was narrowed from 24 to 13.44 um, which read no slower at ss_cold and raised the smallest split at ff_hot. The
controller moved below the decoder beside the first column slice, which shortens SE and PCH_B by the decoder's
width. In the CI run of commit af6e8cf, with the array, precharge, amplifier and output latch extracted, the access at
ss_cold, 1.62 V is 4.59 ns, the read 7.95 pJ, and every offset sample decides at every corner and supply
(sigma at most 10.7 mV at 1.2 V and 12.9 mV in fast mode).

Fingers of the drawn decoder and write driver
---------------------------------------------

The drawn row decoder splits each row's RWLB pull-down into 32 fingers and its WL pull-up into 16, and the drawn
write driver splits each bitline's drivers into 22, so the extracted netlists hold about 1,400 more transistors
than the schematics. Each kit transistor costs ngspice close to 1 MB of memory, and a macro run with every block
extracted took 5.3 GB against 3.4 GB with the decoder and write driver on their schematics. Six such runs do not
fit in the 24 GB of the machine. The macro benches therefore keep those two schematics, and the drawn blocks'
configuration, whose checkerboard simulates every block extracted, runs four at a time.

With every block extracted (commit a98a70f) the low-power write took 11.64 ns at sf_cold, 1.2 V, against 9.72 ns
with the decoder and write driver on their schematics (CI run of commit af6e8cf), and the read took 8.28 pJ at tt, 1.8 V, against 7.95 pJ.
In the drawn write driver each bitline runs 37 um through the block on metal 2 and picks up 15 fF of wiring, and
the drawn decoder adds 25 to 33 fF to each predecode line and about 25 fF to WLEN_R and WLEN_W. The project row
periphery_in_macro in signoff/pending keeps both figures until the write path and the decoder's lanes are
reworked.

Both blocks were then redrawn: the decoder with one finger a device, its gates along the row (413 extracted
transistors against 2,084), and the write driver with its outputs in two and three tall fingers (36 against
66). A macro run with every block extracted holds 3.6 GB (write bench at sf_cold, 1.2 V, commit d7c8fd7), and
every macro bench simulates the drawn decoder and write driver.

Offset search short of a weak reading cell
------------------------------------------

In the CI run of commit af8c2a2, sample 7 of the offset bench at ss_cold, 1.2 V printed no offset: the search
ended at a drive of 0.75 on the reading cell, whose read gave only 11.7 mV of split there, and the amplifier
had not changed its decision. The reading cell has its own mismatch, and this one was weak. The search now
reaches the full supply on the reading cell in both modes, and the sample gives -16.2 mV at a split of 17.0 mV.
Two samples at ss_cold, 1.62 V moved by less than the 1 mV resolution with the wider search.

Offset bench with the controller's own sense-enable network
-----------------------------------------------------------

benches/sa_offset.sp makes SE with a copy of the controller's sense-enable cells, typed out by hand from
rtl/hl_ctrl.sv. A generator that cuts the network from build/hl_ctrl.sp instead, with the controller's own wire
estimates (scaled by the corner's capacitance setting, which the hand copy is not) and the real gates on go in
place of a lumped 23.7 fF, was tried and not kept. With it, 6 of 30 samples at ff_hot, 1.62 V left the amplifier
undecided at the end of the fast-mode SE window for splits up to 10 mV around their offsets, beyond the
bench's 5 mV dead band, so no offset was printed for them (``signoff sim signoff/hoard_latch.toml sa_offset
--corner ss_cold,ff_hot --at vdd=1.62,1.98 --samples 30``). At ff_hot the chain's wires are smaller than in the
hand copy, so the window is shorter, and it is the macro's window. The new mismatch draws also left one sample
at ss_cold, 1.2 V short of its offset at the full supply on the reading cell, because the bench's RWLB driver
delays the start of the low-power read pulse by 0.9 ns at that corner and leaves only about 0.35 ns of it.

Real reads are not at risk, because their splits are 218 mV or more at every corner and the amplifier
resolves them within the window. The offset figures, though, come from a window longer than the macro's at
ff_hot. A fast-mode window two chain stages longer (FAST_SENSE_WIDTH of 10) was tried with the generated
network and a 2 ns low-power read pulse in the bench. All 30 samples at ff_hot, 1.62 V then decided (offset
sigma 14.5 mV against a 237 mV split), but the fast access ended 5.20 ns after CLK at ss_cold, 1.62 V, past the
4.95 ns of access_end_fast, so it was not kept either. The hand copy stays, and the project row offset_network
in signoff/pending says so. A fix needs the amplifier to regenerate faster from a small split, or a window
that ends later without moving the end of the access.

Out-of-reach records
--------------------

The first out_of_reach entry of swing_lp gave its three attempts as sentences. signoff reads each entry as the
path of a record, so in the CI run of commit 05366d2 the row ended in an error instead of a miss (the run still
ended SIGNOFF OPEN, because the row is pending). The attempts are now records of their own in doc/attempts/,
which the row names.

Write driver against the single-bit words
-----------------------------------------

During a write every row ground floats on its keeper, so each unselected row bridges the bitlines that its read
buffers reach. Over an array of 0s, a single 1 (0x0001) leaves one high bitline sourcing fifteen saturated buffers
into row grounds that the other fifteen columns hold low, and a single 0 (0xFFFE) leaves one low bitline sinking
fifteen buffers from row grounds that the other columns hold up. Over an array of 1s the same words load the other
bitline of the pair. A minimum buffer at L 0.35 um carries 164 uA at ff_hot, 1.98 V, so either side carries about
2.4 mA. A DC deck of the two cases (scratch, ``build/sizing``, ff_hot, 1.98 V) put the high bitline 93 mV below
VDD with the old 72 um pull-up and 74 mV with 90 um, and the low bitline 84 mV above ground with the old 20 um
pull-down and 77 mV with 22 um. Holding the unselected row grounds at VDD would remove the high side's current,
but every low bitline would then sink the buffers of all the unselected cells that hold the written bit, so the
row grounds stay floating and the pull-up grows instead.

The old driver turned its pull-up on one stage after its pull-down. Once the low bitlines fell, the row grounds
drained the undriven high bitline at several volts a nanosecond, and the high bitline fell by 1.18 V at sf_cold,
1.2 V (write bench of commit 565db7f with the old driver, every block extracted). The new driver turns each
pull-up on through a NAND and two inverters, and the opposite pull-down through a third inverter whose input is
the pull-up's gate and whose trip point is skewed low, so the pull-up conducts before the bridge starts. When the
pull-up's gate falls, its overlap capacitance kicks the bitline down by about 115 mV for 0.2 ns at ff_hot, 1.98 V
(schematic driver) before the low bitline of the pair has fallen. The bitline rows therefore count a high bitline
from the time the low bitline of its pair passes half the supply until WDEN is back below half, and a low bitline
from the end of its own fall.

The outputs are drawn as three fingers of 30 um and two fingers of 11 um, with the bitline on a drain column
and a well tap between the two pull-ups, so the extracted block holds 36 transistors where it held 66. The
block grew from 36.97 to 62.1 um in height, and the extracted wiring on each bitline from 15.2 to about 33 fF.
The read energy went from 8.28 to 8.30 pJ (below).

Write time at the cold corners
------------------------------

With every block extracted, the worst write of the write bench takes 11.41 ns at sf_cold, 1.2 V and 10.97 ns at
ss_cold, 1.2 V, against the 10 ns of write_lp. The old driver took 11.90 ns at sf_cold, 1.2 V on the same bench.
In a capture of the mixed word at sf_cold, 1.2 V (commit 3e3f1af, every block extracted), WDEN rose from 10 to
90 % between 2.74 and 6.80 ns after CLK and passed 50 % at 4.24 ns, and WL15 reached 50 % at 5.73 ns. The
pull-up's gate fell through 50 % at 5.98 ns, the pull-down's gate rose through it at 6.94 ns, and the low bitlines
passed 50 % at 7.32 to 7.39 ns. The cells' rising nodes then took 2.1 to 2.5 ns from 50 to 90 %, the last part on
the cell's own pull-up. The driver's share is the 3.1 ns from WDEN at 50 % to its low bitline at 50 %, of which
the slow WDEN edge and the two pmos edges of the turn-on take most. Wider turn-on pmos (4 um against 2 um) took
0.8 ns off the write at sf_cold, 1.2 V, and a minimum pmos on WDEN in each NAND a further 0.3 ns. The rest lies in
the controller's WDEN edge, the decoder's word line and the cell, which are not part of the write driver.
With the write started by the clock buffer itself and the cell's pull-ups at L 0.25 um (notes below), the same
bench takes 9.07 ns at sf_cold and 8.88 ns at ss_cold, 1.2 V, every block extracted (commit d7c8fd7).

Write energy and peak current by block
--------------------------------------

The write and read benches were copied into scratch decks (``build/breakdown``, not kept) in which every block
has its own supply, and run at tt, 1.8 V with every block extracted. Before is the driver of commit 58b1044
with the write bench of commit 565db7f, after is commit 3e3f1af. Each figure is the block's supply energy over
the whole cycle of the write, from its input change to the next one.

Before:

.. list-table::
   :header-rows: 1

   * - Block (pJ)
     - Mixed
     - 1 over 0s
     - 0 over 0s
     - 0 over 1s
     - 1 over 1s
   * - Controller
     - 4.49
     - 3.70
     - 4.63
     - 5.09
     - 3.88
   * - Decoder
     - 3.96
     - 3.96
     - 3.15
     - 4.64
     - 3.16
   * - Write drivers
     - 23.83
     - 13.20
     - 11.18
     - 12.60
     - 11.50
   * - Precharge
     - 2.66
     - 3.59
     - 3.27
     - 3.59
     - 3.17
   * - Sense amplifiers
     - 0.02
     - 0.00
     - 0.00
     - 0.02
     - 0.00
   * - Output latches
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Array
     - 0.26
     - 0.13
     - 0.28
     - 0.01
     - 0.26
   * - Total
     - 35.22
     - 24.57
     - 22.52
     - 25.94
     - 21.97

After:

.. list-table::
   :header-rows: 1

   * - Block (pJ)
     - Mixed
     - 1 over 0s
     - 0 over 0s
     - 0 over 1s
     - 1 over 1s
   * - Controller
     - 4.41
     - 3.58
     - 4.54
     - 5.00
     - 3.80
   * - Decoder
     - 6.17
     - 6.75
     - 3.94
     - 7.35
     - 3.95
   * - Write drivers
     - 29.28
     - 15.51
     - 14.07
     - 15.08
     - 14.19
   * - Precharge
     - 6.58
     - 4.90
     - 6.06
     - 4.72
     - 6.07
   * - Sense amplifiers
     - 0.02
     - 0.00
     - 0.00
     - 0.02
     - 0.00
   * - Output latches
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Array
     - 0.26
     - 0.14
     - 0.28
     - 0.01
     - 0.26
   * - Total
     - 46.71
     - 30.87
     - 28.89
     - 32.19
     - 28.26

The read of the read bench took these energies at the same corner and supply:

.. list-table::
   :header-rows: 1

   * - Block (pJ)
     - Before
     - After
   * - Controller
     - 2.66
     - 2.66
   * - Decoder
     - 1.07
     - 1.07
   * - Write drivers
     - 0.00
     - 0.00
   * - Precharge
     - 0.40
     - 0.41
   * - Sense amplifiers
     - 3.33
     - 3.34
   * - Output latches
     - 0.82
     - 0.83
   * - Array
     - 0.00
     - 0.00
   * - Total
     - 8.28
     - 8.30

The mixed word went from 35.2 to 46.7 pJ, against the project's goal of 20 pJ. The old driver let the high
bitlines fall into the row grounds, which cut the bridge short. Held within 100 mV, the high bitlines feed the
bridge for the whole drive. A word that matches the background in half the columns draws 8.1 mA through it at tt,
1.8 V and 10.6 mA at ff_hot, 1.98 V (DC deck of fifteen rows with eight buffers on each side, ideal rails,
``build/sizing``). When the drive ends, the held high bitlines and the row grounds are brought back by the
precharge and the decoder's row-ground pull-ups, whose energy rose by 3.9 and 2.2 pJ. The gates of the 90 um
pull-ups, at an estimated 160 fF each, take about 8 pJ a write at 1.8 V. The write pulse (rtl/hl_ctrl.sv) was left
as it was. At ss_cold, 1.62 V the last cell reached 90 % 2.93 ns after CLK and the write ended at 3.80 ns, so a
shorter fast pulse could save the bridge's 15 pJ a nanosecond at tt, 1.8 V, but it was not tried at every corner
here.

In the same decks at ff_hot, 1.98 V the write drivers' supply peaked at 38 to 44 mA for every word, and the
decoder's at 9 to 19 mA, so the drivers' own turn-on edges set the macro's peak, not the bridge. The
checkerboard's peak (write_peak_fast_ff_hot) is 45.9 mA against the goal of 15 mA. With 2 um instead of 4 um in
the two turn-on pmos it was 29.6 mA, but the write at sf_cold, 1.2 V took 12.48 ns, so the binding write time
was kept ahead of the goal.

Write time at sf_cold set by the cell's pull-up
-----------------------------------------------

With every block extracted, the mixed-word write at sf_cold, 1.2 V took 11.64 ns (write bench, commit 58b1044).
In that run WLEN_W reached half the supply 4.0 ns after CLK, the selected word line 5.7 ns after it, and the
falling storage nodes reached 10 % at about 8.0 ns, but the rising nodes reached 90 % only 3.3 ns later. The
access device lifts the rising node to VDD less a threshold, and the cell's own pull-up, a slow PMOS at 0 C
with 1.2 V on its gate, finishes the flip. The pull-ups were shortened from 0.35 to 0.25 um (layout and
schematic). With the decoder and write driver on their schematics (commit 5797bce) the write at sf_cold, 1.2 V
fell from 9.72 to 8.86 ns, write_margin at fs_hot, 1.2 V from 286 to 254 mV (mean minus 3 sigma of 30
samples) and hold leakage at ff_hot, 1.4 V rose from 18.5 to 30.2 pA a bit. The planted pull-up faults were
rebased on the new length; the low-threshold one draws its pull-ups at 0.35 um, the shortest pfet_01v8_lvt
that the kit has.

Start of a write at sf_cold
---------------------------

In the same run WLEN_W reached half the supply 4.0 ns after CLK at sf_cold, 1.2 V, because CLK passed the
clock buffer, the start gate (go) and the word-line driver, two and3b_4 gates whose rising outputs come from
high-threshold PMOS. The word-line and drive enables are now armed while CLK is low (write_arm, from done,
ce_q and we_q) and fired by the clock buffer's output itself, and PCH_B is driven by a copy of the start
gate from the same output, so that the precharge still lets go no later than a word line. In a deck of the
controller alone with estimated loads (70 fF on WLEN_W and WDEN) CLK to WLEN_W fell from 3.41 to 2.36 ns at
sf_cold, 1.2 V, with the end of the word-line pulse unchanged, and the write there, with the shorter
pull-ups, fell from 8.86 to 7.83 ns (decoder and write driver on their schematics, commit 7fe6e2b).

Read energy with the drawn decoder
----------------------------------

With every block extracted the read took 8.34 pJ at tt, 1.8 V (energy bench, commit 7cfb0f1), over the 8 pJ
limit. Supply currents split by block in a copy of the energy deck (commit 58b1044) gave 3.33 pJ for the sense
amplifiers, 2.66 pJ for the controller, 1.07 pJ for the decoder, 0.82 pJ for the output latches and 0.40 pJ
for the precharge. The redrawn decoder carries much less wiring on TG and RWLB than the first drawing, so the
row ground fell faster and the read at tt split 266 mV where 165 mV had served, while the split at ff_hot
fell. The RWLB pull-down was halved to 6.72 um, still at L 0.5 um, and its gate inverter reduced from 6 and
4 um to 3 and 2 um. The read then took 7.94 pJ (commit 8838b56), the access at ss_cold, 1.62 V was 4.56 ns,
and the smallest split at ff_hot was 75 mV at 1.62 V and 80 mV at 1.2 V. Between those two figures the read
energy at tt and the split at ff_hot move together: a 6 um gate inverter read for 8.08 pJ with a 98 mV split,
and a three-stage fast pulse on a 3.36 um pull-down for 8.01 pJ with 88 mV, so neither was kept. The split at
ff_hot is held against the offset by the split goals, and the 7.2 pJ project goal stays open.

Low-power split at ff_hot with the drawn write driver
-----------------------------------------------------

The drawn write driver adds about 33 fF of wiring and the drains of its 90 um pull-ups to each bitline. With it
and the lighter RWLB pull-down, the low-power read split only 56.9 mV at ff_hot, 1.2 V (read_lp, commit
d7c8fd7), below six offset sigmas (about 64 mV). The low-power read pulse was lengthened from two chain stages
to four and the sense delay shortened by two, so that SE fires where it did. The split at ff_hot, 1.2 V rose to
102 mV, the access at ss_cold, 1.2 V stayed at 16.9 ns, and the falling bitline at ss_cold swung 434 mV, so
swing_lp, which the earlier gate-delay pulses had left at 704 mV (doc/attempts/), is met at every corner (CI
run of commit caaf538). The fast pulse stays one stage, because a longer one costs read energy at tt.

Offset search short of a weak cell with the drawn write driver
--------------------------------------------------------------

In the CI run of commit caaf538 the offset bench printed no offset for two samples at ss_cold and one at
sf_cold, 1.2 V: its 1 ns low-power read of a weak reading cell gave only 2.9 to 15 mV at the full drive on the
heavier bitline, short of the samples' offsets, and the split goals at those corners had no sigma. The bench's
low-power read is now 3 ns long. The search reads one side at a time, so the bitlines' common mode at a given
split does not move with the read's length. At commit 0abf68e every sample decided at every corner at 1.2 V,
with sigmas of 9.82, 9.49, 10.6, 9.91 and 10.0 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot (9.82, 10.67 and
10.03 mV at tt, ff_hot and fs_hot with the 1 ns read in the CI run).

Model probes on the lighter read
--------------------------------

The model's path deck reads two probe columns from lower cell supplies to fit the amplifier's resolve time
against split. With the lighter RWLB pull-down, the probe at 0.65 of the supply split 3.7 mV at ss_cold,
1.62 V, its output never toggled, and the model bench failed. The probes now run at 0.9 and 0.8 of the supply,
and model_access holds within 1.51 % at every corner (CI run of commit caaf538).

Model offset search on a coarse step
------------------------------------

With the sense amplifier trimmed for the read energy, the model bench stopped at ff_hot, 1.62 V: the offset
search of one of its eight amplifiers ended with its two last splits 5.4 mV apart, over the bench's 2 mV
bound. Two drives 0.05 % apart had given splits of -17.9 and -23.4 mV, because at the search's 50 ps step the
integral of the 180 ps read pulse depended on where the steps fell. The search now caps its step at 20 ps in
fast mode (50 ps in low-power mode). In a run of that corner's offset deck every bracket closed within 1.4 mV,
every offset lay within 0.2 mV of a run at 10 ps, and the amplifier's offset moved from -20.6 to -18.3 mV. The
eight amplifiers' sigma at that corner is now 9.33 mV (7.6 mV in the CI run of commit caaf538, before the
trim), and model_sense_fail there reads 1.10 ppm against its 1 ppm (signoff sim of the model bench;
signoff/pending).

Read energy after a write or an idle cycle
------------------------------------------

The energy bench once measured a single read that raised 8 of the 16 Q bits after a read. It now reads row 15
(0xFFFF, like every other row but row 0) after a read, a write and an idle cycle of row 0 (0x0000), so that all
16 Q bits rise and every address bit changes. On the design of commit 6f653cf those reads took 8.34, 8.79 and
8.69 pJ at tt, 1.8 V with every block extracted (signoff sim of the energy bench). Each rising Q takes its load's
charge, about 46 fJ a bit, from the macro's supply. After a write or an idle cycle the 16 data latches, open
since CLK fell, closed again on the read's own input change, which cost 0.33 pJ in the read. Supply currents
split by block and by device group in copies of the energy deck (``build/breakdown``, not kept) gave 3.36 pJ for
the sense amplifiers, 2.63 pJ for the controller, 1.19 pJ for the output latches with their loads, 0.79 pJ for
the decoder and 0.38 pJ for the precharge in the read after a read.

The data latches now close only while a write holds CLK high, because D is held through CLK high anyway, so a
read or an idle cycle never clocks them. The predecode and row select, which settle during the setup time, are
cut to minimum devices and a 1.2 um select pull-up, the output latch's set and reset gates to 0.42 and 0.6 um,
and three devices of the sense amplifier's local enable chain and its output pull-downs to minimum or 0.64 um.
The two write taps of the chain are gated by we_q (o21a_2 in place of or2_2), so that a read's pass down the
chain leaves them still. The reads then took 7.79, 7.91 and 7.80 pJ (signoff sim of the energy bench), the access at ss_cold, 1.62 V 4.51 ns and its end 4.64 ns, the low-power write at sf_cold 9.09 ns, and the
offset sigma at ff_hot 12.2 mV at 1.62 V and 13.0 mV at 1.98 V (30 samples, against 12.2 and 12.7 mV with the
earlier amplifier and output latch in the same bench). The read after a write still pays
about 0.12 pJ more than the others, because the bitlines that the write drove low are still recovering when the
next cycle's input change comes 1 ns after CLK falls.

Three further changes were tried and left out. An and3b_2 for the start gate and the SE driver saved 0.13 pJ
on the schematics but took the access at ss_cold, 1.62 V to 4.87 ns and its end to 4.93 ns, against 4.95 ns. A
write pulse two stages shorter saved only 0.02 pJ in the read after a write, because synthesis then built the
sequence end from other gates that toggled in every read. A clkbuf_4 clock buffer saved 0.01 pJ and slowed the
access by 50 ps at tt.
