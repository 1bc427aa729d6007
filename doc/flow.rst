Controller flow
===============

The controller is placed and routed from its SystemVerilog by the stock OpenROAD flow (ORFS) on the
sky130hd platform. ``flow/run.sh`` runs the flow once for each mode, each on one core, and both modes at
the same time. It then prints the routing violations and the worst setup and hold slack over both modes and
both corners. The script is the command of the bench ``flow``, whose figures are held by the rows
flow_routed, flow_setup and flow_hold. It is also run by ``make flow``. Its results go to
``$SIGNOFF_DIR``, or to ``build/flow`` when that is not set.

Settings
--------

``flow/config.mk`` is read by the flow with ``FLOW_VARIANT`` set to the mode.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - synthesis
     - the flow's own Yosys script, slang front end, ``rtl/hl_ctrl.sv`` unchanged
   * - die and core
     - 55 by 55 um, core from (5.52, 5.44) to (49.68, 49.0) um, 47 % of the core filled by cells
   * - placement density
     - 0.65
   * - port buffers
     - sky130_fd_sc_hd__buf_2 on 23 inputs and 20 outputs (A_Q, D_Q)
   * - hold repair margin
     - 0.1 ns
   * - clock tree
     - none (see below)
   * - threads
     - one a mode (``NUM_CORES=1``)

Each mode is timed at the slowest and fastest kit Liberty for its supply range, with the flow's two-corner
repair (``CORNERS = slow fast``):

.. list-table::
   :header-rows: 1

   * - Mode
     - SPEED
     - CLK
     - Slow corner
     - Fast corner
   * - fast
     - 1
     - 10 ns, 5.5 ns high
     - ss_n40C_1v60
     - ff_100C_1v95
   * - low_power
     - 0
     - 50 ns, 25 ns high
     - ss_n40C_1v28
     - ff_n40C_1v56

At 1.95 V the 100 C view is faster than the -40 C one. The kit has no Liberty below 1.28 V, so the
low-power mode is not timed at 1.2 V here. Its fast view is the kit's lowest fast supply, 1.56 V, which is
faster than any low-power supply. The fast-mode cycle is 0.5 ns shorter than the published shortest cycle
with the published high time, which leaves 4.5 ns of CLK low. The two modes are two runs of the flow, each
with its own placement and routing. Case analysis on SPEED is not used, because SPEED is captured by a latch
like every other input and only reaches the chain, whose paths are not timed.

Kept cells
----------

The clock buffer, done_latch, the start gate, the four tap gates, the write arm, the five output drivers and
the 36 chain inverters are instantiated kit cells with keep and dont_touch in the RTL. OpenROAD's Verilog
reader takes dont_touch as an integer and stops on the RTL's ``"true"``, so ``flow/synth_attributes.tcl``
rewrites the value as ``"1"`` during synthesis, and OpenROAD then marks those 49 instances dont_touch itself.
``flow/keep.tcl`` runs ahead of floorplanning, fails if a chain stage is not marked, and sets dont_touch
on the 56 nets that touch the kept cells, so that repair inserts no buffer on them.

The tree builder follows CLK through the start gate into the chain and stops with ODB-0370 or ODB-0372 on
the first kept net. ``flow/pre_cts.tcl`` therefore gives it every net to skip, and no tree is built. The
kept clkbuf_8 drives the seven latches of A, CE, WE and SPEED, the data gate ahead of the 16 D latches,
done_latch's reset, the start gate and the PCH_B, WLEN_W and WDEN drivers directly, as in the netlist that the
transistor benches simulate.

After the flow, ``flow/report.py`` compares the final netlist with the flow's synthesized one. Every kit
cell named in the RTL and every chain stage must be present with its drawn cell, every stage must still be
sky130_fd_sc_hd__inv_1, and every kept cell must be connected to the same nets as after synthesis. A
missing or changed cell fails the bench.

Constraints
-----------

``flow/hl_ctrl.sdc`` reads the mode from ``HL_MODE``, which ``flow/config.mk`` sets.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - CLK
     - period and high time of the mode, uncertainty 0.2 ns setup and 0.05 ns hold
     - published operating conditions
   * - derates
     - 0.95 early, 1.05 late, on cells and nets
     - project rule
   * - A, D, WE, CE, SPEED
     - 10 % of the period after CLK falls, for both min and max, driven by buf_2
     - the testbenches' input timing
   * - A_Q, D_Q
     - settled by CLK rise (max 0), changed no earlier than CLK fall (min 0 from the falling edge), 20 fF
     - the decoder and write drivers start at the rising edge, and the access has ended at the falling edge
   * - PCH_B, WLEN_R, WLEN_W, WDEN, SE
     - false path, 100 fF
     - timed by the replica chain
   * - go_gate/X
     - clock propagation stopped
     - the chain's nets are data
   * - go_gate A_N to X
     - arc disabled
     - the loop through done_latch

The capture latches are transparent while CLK is low, and every input arrives after they open, so
OpenSTA's time borrowing passes the input's arrival on through the latch. Each latch D pin then reports a
setup slack of exactly 0, and the margin appears on the path beyond the latch, at A_Q and D_Q and at the
start gate. The worst setup slack of the flow is therefore 0.0000 ns in both modes at both corners. It
would turn negative if an input arrived after its latch closed.

The timer also checks two gated clocks. At the start gate (go_gate), ce_q must not change while the
buffered clock is high, and the hold side of that check is the closest margin in the design. At the data
gate, CE and WE are taken straight from the pins and are checked against the buffered clock as well.

Paths left untimed
------------------

.. list-table::
   :header-rows: 1

   * - Path
     - Reason
   * - to PCH_B, WLEN_R, WLEN_W, WDEN and SE
     - The edges come from the replica chain and the kept drivers, not from a clock edge. The pulse widths,
       the access time and the end of the access before CLK falls are held by the transistor benches on the
       extracted kit cells (rows access_end_fast, access_end_lp, read_errors_fast, read_errors_lp,
       write_bitlines_lp and write_bitlines_fast).
   * - through the chains, the tap gates and the sequence_end mux
     - The same self-timed paths. Clock propagation stops at go_gate/X, so none of these nets is a clock.
   * - from done to go (go_gate A_N to X)
     - The chain's end tap closes done_latch, whose output ends go. The timer must cut this loop and cuts it
       at this arc, which the SDC names. done is cleared by the buffered clock through the latch's reset,
       which the timer does not trace by default, and set by the chain.

check_setup reports no unconstrained endpoint and no missing delay.

Results
-------

The figures below are from the flow bench in the CI run of commit 127c249. Both modes routed with no
violation. The violation count is the detailed router's DRC count after its last iteration plus the nets
that fail the antenna check after routing, both from the route stage's metrics, summed over both modes. No
antenna diode was inserted.

.. list-table::
   :header-rows: 1

   * - Mode
     - Corner
     - DRC
     - Antenna nets
     - Worst setup slack
     - Worst hold slack
   * - fast
     - slow
     - 0
     - 0
     - 0.0000 ns
     - 0.4954 ns
   * - fast
     - fast
     -
     -
     - 0.0000 ns
     - 0.1333 ns
   * - low_power
     - slow
     - 0
     - 0
     - 0.0000 ns
     - 1.3868 ns
   * - low_power
     - fast
     -
     -
     - 0.0000 ns
     - 0.2016 ns

The bench printed violations = 0, setup_slack_ns = 0.0000 and hold_slack_ns = 0.1333. At commit d9c958d the worst hold was
the start gate's gating check at the fast corner in fast mode. Its nets are kept, so repair cannot widen it,
and the flow warns that it could not bring that check within its 0.1 ns margin during clock tree repair,
before routing. The setup margins beyond the latches were read at commit d9c958d from the final databases in a separate
OpenROAD session with the flow's own SDC and parasitics:

.. list-table::
   :header-rows: 1

   * - Mode
     - Corner
     - A_Q and D_Q setup
     - A_Q and D_Q hold
     - Start gate setup
   * - fast
     - slow
     - 2.02 ns
     - 1.02 ns
     - 2.56 ns
   * - fast
     - fast
     - 2.91 ns
     - 0.30 ns
     - 3.11 ns
   * - low_power
     - slow
     - 15.88 ns
     - 2.89 ns
     - 17.29 ns
   * - low_power
     - fast
     - 19.22 ns
     - 0.45 ns
     - 19.49 ns

No cell exceeded its Liberty slew or capacitance limit in either mode.

The bench took 96 s of wall time and 189 s of CPU time (165 s user, 24 s system), with two flow runs of
about 580 MB each at their peak. A run with an empty home folder gave the same figures in 123 s.

Flow traps
----------

The stock flow's reference-SDC step after global routing recreates each clock with its period only, and
drops the waveform, so detailed routing and the final report would time CLK with a 50 % duty cycle.
``flow/post_grt.tcl`` reads the SDC again after that step. The SDC's path reaches the hook as ``HL_SDC``,
because the flow unsets ``SDC_FILE`` by then.

The stock reports give the worst slack over both corners at once. ``flow/corners.tcl`` writes the worst
setup and hold slack of each corner from the final session, after the flow's own parasitic extraction, to
``6_corners.rpt``, which ``flow/report.py`` reads. A missing or unread report fails the bench.

A tie cell drives done_latch's D input, and sky130_fd_sc_hd__conb_1 beside some cells breaks the kit's
npc.2 rule, so ``flow/padding.tcl`` pads it by one site on each side before each legalisation.

Not covered
-----------

The flow's synthesis is not the project's own (the Yosys script that builds the controller's SPICE
netlist). The kept cells are the same in both, but the remaining logic, the input and output buffers and
the routed wiring of this layout are not simulated by the transistor benches. The layout is not checked by
DRC or LVS outside the flow, and the flow's own LVS target was not used.
