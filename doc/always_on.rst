Always-on cells
===============

While the retention flops of a bank sleep, the cells that serve them stay powered: the clock tree,
whose input is held low, the SLEEP and SLEEPB trees, the inverter that makes SLEEPB, the isolation
cell and the output path. Every one of them leaks through its off devices for as long as the bank
sleeps, so they are drawn to leak little in either input state.

In the PDK's models an off ``pfet_01v8`` of 0.90 um leaks 237 pA at tt with its drain at the full
supply, a ``pfet_01v8_hvt`` of the same size 0.005 pA and an ``nfet_01v8`` of 0.45 um 0.05 pA, while a
p drain of 0.90 um reverse-biased by the supply carries 1.5 pA whatever the channel does (Sleep study of
the dual-stack flip-flop, "Where the release 1 cell's current goes"). The release 1 buffers had ``pfet_01v8`` pull-ups, and
buf_4 drew 0.63 nW at tt with A high and 0.75 nW with A low in an ngspice probe of its schematic
(2026-12-21), against 2.9 to
10.9 pW for the PDK's clkbuf_4 on its extracted netlist. Mistack keeps ``pfet_01v8`` for logic and
``pfet_01v8_hvt`` for stacks and sleep devices, so inv_1, buf_2 and buf_4 are forced stacks (section
3.1.1.3 of the dual-stack thesis): every pull-up is two ``pfet_01v8_hvt`` in series and every pull-down
two ``nfet_01v8`` in series. The n stack does not lower the channel leakage by much, but it shares the
columns of the p stack, so a stage is drawn as the plain column pattern with no contact on the stack's
inner node.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Stacks
     - p width of a device, um
     - n width of a device, um
     - Use in shift32
   * - mistack_inv_1
     - 4
     - one
     - 1.00
     - 0.65
     - the SLEEPB inverter, the output inverter
   * - mistack_buf_2
     - 8
     - one to n1, two in parallel to X
     - 1.00
     - 0.65
     - the SLEEP and SLEEPB trees, the output buffer
   * - mistack_buf_4
     - 12
     - one to n1, four in parallel to X
     - 1.30
     - 0.70
     - the clock tree

The widths are set for speed against the loads of shift32: a clock leaf drives eight CLK pins of
2.7 fF and its wire, a SLEEPB leaf eight SLEEPB pins of 14.8 fF. buf_4's p width is the largest that
the forced-stack strip holds (``hvt_p_finger_max``). The isolation cell ``mistack_isonand_1`` is kept as
drawn in release 1, because in sleep (SLEEPB low) both its pull-ups are on and its off devices are the
n stack.

Layout
------

The retention flop's hvtp block reaches its VPWR and right edges. A forced-stack cell therefore keeps its
hvtp 0.38 um (``hvtp_edge_inset``, the hvtp spacing) inside every edge, so that no neighbour, abutted or
in the flipped row, comes closer than the spacing rule. Its p strips hang from 3.52 um
(``hvt_pdiff_top``) instead of 3.845 um, which leaves the hvtp's 0.18 um enclosure of the gates below
that inset, and the largest p finger of such a cell is 1.30 um.

Against the PDK's cells
-----------------------

``study/always_on.tcl`` simulates each cell and its PDK counterpart on the netlists that ``signoff
extract`` writes, in one deck a corner: the power from every source in each input state, and the delay
from A at an input slew of 0.122 ns and a load of 9 fF (the fourth point of the characterisation grid).
The figures below are from its run of 2026-12-21 (``tests/cases/always_on``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Area, um2
     - Delay rise / fall, ps
     - Leakage by input state, pW
   * - tt
     - mistack_inv_1
     - 7.51
     - 240 / 121
     - A=0 0.021, A=1 2.70
   * - tt
     - sky130_fd_sc_hd__inv_1
     - 3.75
     - 140 / 82
     - A=0 0.21, A=1 2.71
   * - tt
     - mistack_buf_2
     - 15.01
     - 270 / 351
     - A=0 5.43, A=1 2.74
   * - tt
     - sky130_fd_sc_hd__buf_2
     - 5.00
     - 144 / 181
     - A=0 5.48, A=1 3.00
   * - tt
     - mistack_buf_4
     - 22.52
     - 295 / 444
     - A=0 10.3, A=1 2.65
   * - tt
     - sky130_fd_sc_hd__buf_4
     - 7.51
     - 132 / 182
     - A=0 11.0, A=1 3.54
   * - tt
     - sky130_fd_sc_hd__clkbuf_4
     - 7.51
     - 152 / 183
     - A=0 10.9, A=1 2.94
   * - tt
     - mistack_isonand_1
     - 9.38
     - 120 / 140
     - asleep (SLEEPB=0) 0.011 to 0.066; awake A=0 0.078, A=1 858
   * - tt
     - sky130_fd_sc_hd__lpflow_inputiso1p_1
     - 6.26
     - 162 / 294
     - asleep (SLEEP=1) 0.36 to 4.26; awake 2.83 to 4.26
   * - ss
     - mistack_inv_1
     - 7.51
     - 327 / 170
     - A=0 3.72, A=1 3.69
   * - ss
     - sky130_fd_sc_hd__inv_1
     - 3.75
     - 177 / 110
     - A=0 6.55, A=1 3.82
   * - ss
     - mistack_buf_2
     - 15.01
     - 399 / 510
     - A=0 6.52, A=1 8.24
   * - ss
     - sky130_fd_sc_hd__buf_2
     - 5.00
     - 209 / 250
     - A=0 4.88, A=1 13.7
   * - ss
     - mistack_buf_4
     - 22.52
     - 447 / 641
     - A=0 9.57, A=1 13.6
   * - ss
     - sky130_fd_sc_hd__buf_4
     - 7.51
     - 184 / 245
     - A=0 13.0, A=1 24.7
   * - ss
     - sky130_fd_sc_hd__clkbuf_4
     - 7.51
     - 226 / 253
     - A=0 8.17, A=1 6.77
   * - ss
     - mistack_isonand_1
     - 9.38
     - 144 / 222
     - asleep (SLEEPB=0) 2.06 to 4.34; awake A=0 2.13, A=1 4840
   * - ss
     - sky130_fd_sc_hd__lpflow_inputiso1p_1
     - 6.26
     - 233 / 474
     - asleep (SLEEP=1) 9.09 to 9.27; awake 5.53 to 9.28

The forced-stack cells leak about as much as the PDK's cells, not less. On the extracted netlists the
reverse-biased p junctions of the wide strips set their leakage once the channels are cut: buf_4 with
A low drew 10.3 pW extracted, against 1.5 pW in the same day's probe of its schematic, which has no
junction areas.
A cell's leakage therefore grows with its p strip, so the SLEEP and SLEEPB trees of shift32 use buf_2,
whose edges the 10 ns wake allows, and only the clock tree uses buf_4. The forced-stack cells take 2 to
3 times the PDK's area, because of the 12-track row and the stacks, and are 1.5 to 2.5 times slower at
9 fF.

Awake with A and SLEEPB high, the isolation cell's ``pfet_01v8`` pull-ups are off and it draws 858 pW at
tt and 4.8 nW at ss, where the PDK's cell draws 4.3 and 9.3 pW. That is a cost of the awake block, not of
the sleeping bank, and the cell is not redrawn in this release.

shift32
-------

The clock tree of shift32 is a buf_4 root and four buf_4 leaves, each leaf driving eight flops. The SLEEP
tree is a buf_2 root and four buf_2 leaves, and the SLEEPB tree an inv_1, a buf_2 root and four buf_2
leaves. In the routed block at 70% utilisation, ``block/timing.tcl`` (run of 2026-12-21, wiring extracted
with the platform's RC rules) gives a clock insertion delay of 0.64 ns at tt and 1.01 ns at ss, a hold
skew of 8.6 ps at tt and 13.3 ps at ss (stage_7 to stage_8, across two leaves), and a worst hold slack
between flops of 0.31 ns at tt and 0.42 ns at ss (input_register to stage_0).

The blocksleep testbench simulates shift32 asleep and the same register of the PDK's dfxtp_1, clkbuf_4
and buf_2 awake with CLK low, from the extracted cells (``signoff sim signoff/mistack.toml blocksleep``,
runs of 2026-12-21). The bank is the 32 flops and every cell that serves them; the dff_1 input register
(1.30 to 1.72 nW at tt, 7.7 to 9.7 nW at ss) and the tie cells are counted apart. In pW, for the pattern
all 0:

.. list-table::
   :header-rows: 1

   * - Corner
     - Flops
     - Clock tree
     - SLEEP tree
     - SLEEPB inverter and tree
     - Isolation and output path
     - Bank
     - PDK bank (flops, clock tree, output buffer)
     - Ratio, worst pattern
   * - tt
     - 18.0
     - 51.3
     - 13.7
     - 29.9
     - 8.1
     - 121.0
     - 589.9 (530.0, 54.5, 5.5)
     - 0.237 (all 1)
   * - ss
     - 1037.9
     - 47.9
     - 41.1
     - 36.1
     - 12.3
     - 1175.3
     - 889.5 (844.4, 40.3, 4.8)
     - 1.32 (all 0)

At tt the always-on cells carry 85% of the bank's sleep power, and the bank draws a quarter of the PDK's
register. At ss the sleeping flops alone draw more than the PDK's awake flops, as the sleepleak
testbench finds for one flop, so the bank misses the row ``block_sleep_vs_kit``. In both banks the cells'
leakage reaches them mostly through VPB, the nwell, not VPWR: at tt the clock tree draws 28.4 pA from
VPB and 0.075 pA from VPWR, which is the p drains' junction current of the cut-off pull-ups.
