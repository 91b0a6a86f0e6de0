Design review
=============

The design of the Mistack retention flops, the shift32 block, the characteriser and the release 2 loop was
examined for faults in ordinary operation, at limits and mode changes, and against the budgets, before the
cells were drawn. Findings 1 to 12 come from that review, which worked some cases with short ngspice probes
on a transistor sketch of the flop without layout parasitics, and their fixes are in the library. Cases A
to C come from a second reading of the design and rest on hand estimates only, because nothing was
simulated for them. Row D was found while the dual-stack flop was built, rows E to K while the cells were
characterised, and rows L to R in a review of the characteriser, the block check, the testbenches and
their tests. Findings 14 and 15 come from a review of the sleep-current change to the design, which ran
short probes on the extracted cells, and row S was found while the wake recovery search was built.
Findings 16 and 17 are the two failing cases that led to the sleep study, and rows U to AF were
found while the study and the redrawn cell were built. Finding 13, on the block's sleep power, was added
to the first review later, and rows AG to AL were found while the always-on cells, shift32 and the
blocksleep testbench were built. Row AO comes from a KLayout run of poly.7, which the sign-off command
does not apply to every device.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 22 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
     - Cover exists
   * - 1
     - ngspice's default gmin (1e-12 S across every junction) carries most of the sleep current. In sleep at
       tt with Q=1 the dual-stack sketch draws 35 pA at the default and 4.0 pA at both 1e-15 and 1e-16,
       while dff_1 only moves from 985 pA to 956 pA. The sleep ratio therefore reads 1/28 instead of 1/236.
       At ss 100 C the figure is 38% high, and the kit's dfxtp_1 netlist gives 57 pW against 8 to 9 pW in
       its Liberty.
     - Wrong result, for the release 1 leakage proof and the loop's leakage term.
     - gmin is 1e-15. The rule table (``tech/template.tcl``) holds it for the characteriser and the test
       decks, and ``[spice] options`` of ``signoff/mistack.toml`` sets it for every testbench that signoff
       runs. The sleepleak deck sets 1e-15 and 1e-16 itself, because it compares the two.
     - sleepleak at gmin 1e-15 and 1e-16 must agree within 2%. The characteriser's leakage deck on the kit's
       ``sky130_fd_sc_hd__dfxtp_1`` netlist must land within a factor of 2 of the kit's Liberty.
     - Yes. sleepleak runs at both gmin values (sleepleak.gmin_pct). The characteriser's leakage deck on
       the kit's dfxtp_1 holds the mean of its 8 states within a factor of 2 (char-leak-2); each state
       within 2 is a listed miss (row I).
   * - 2
     - The keepers do not conduct in active mode. With VVDD at VPWR the keeper nfets have Vgs = 0, and the
       keeper pfets likewise, so P5 and N5 carry every edge. At tt with 2 fF, VVDD drops to 1.32 V and VGNDV
       rises to 0.32 V on each clock edge. CLK-to-Q is 303/293 ps against 167/147 ps for dff_1, and a held
       Q=0 rises to 0.33 V.
     - Wrong description, and costly rework of the loop.
     - The device table of the sizing document is corrected. P5 and N5 may be
       drawn as several fingers and are sized by the loop for the active current. The rule table gives the
       largest finger of each strip.
     - The penalty testbench prints the held-Q disturbance and the excursion of both virtual rails against
       limits. A generator test draws a device at a strip's largest finger, which must be DRC clean, and
       must refuse one step past it.
     - Yes. ``tests/layout.test`` draws the logic strips and mistack_dff_ds_1 at the top of every
       sleep-width range and refuses a step past, and the penalty testbench prints penalty.disturb_frac
       and the rails' excursion.
   * - 3
     - A transmission-gate master input connects a full-swing D to a node on the virtual rails. In sleep at
       tt with Q=1 and D at 1.8 V, 40 pA flows from the D driver while VPWR reads 0.3 pA. At ss the D source
       supplies 1.05 nA.
     - Wrong result, for sleep leakage at each D value.
     - The master of both flops takes D through a clocked inverter. Sleep leakage is the power delivered by
       every source.
     - LVS of dff_1 against its schematic. sleepleak prints the current of each source and the current
       balance, with D from an ideal source and from a sleeping dff_ds_1.
     - Yes. The clocked-inverter input is in both schematics, and sleepleak prints every source's power,
       the balance and the states with D from a sleeping flop.
   * - 4
     - The dff_1 retimer of the block reads the Q of the last dff_ds_1, which sleeps at 1.32 V or 0.53 V.
       That dff_1 then draws 317 nA at tt and 1.33 uA at ss, more than all 32 sleeping flops together.
     - Wrong block result, against the rule that only a retention flop or the isolation cell reads a
       sleeping Q.
     - The dff_1 registers the serial input instead, so it drives a sleeping flop and never reads one.
     - A project check on the block netlist (``block/check.tcl``) that every load of a dff_ds_1 Q is a
       dff_ds_1 D, with a planted case that must fail.
     - Yes. ``make test`` runs the check on ``block/shift32.v``, and ``tests/block.test`` has a dff_1 and
       a buf_2 reading a dff_ds_1 Q, both refused.
   * - 5
     - buf_2 and the fill cells reach the block only if clock-tree synthesis or placement happens to choose
       them, and the release 3 flops are absent, so the routed check fails.
     - Blocks the routed proof.
     - The block netlist instantiates every row cell by name. Each new row cell joins the block in the issue
       that adds it.
     - The same netlist check counts every row cell.
     - Yes. The check names a row cell with no instance, and the routed check of sign-off finds every row
       cell as drawn in the routed shift32.
   * - 6
     - With one ngspice process per measurement, release 1 needs about 2,150 starts at 4.4 to 5.9 s of model
       loading each, which is 79 minutes on 2 cores. At release 3, plain bisection on the 3x3 constraint
       tables of five flops adds over 50 minutes of transients.
     - Blocks every proof, because CI runs past 60 minutes.
     - One ngspice session for each cell, corner and table kind. Setup and hold come from an offset sweep in
       one transient and at most three secant steps. The time step follows the input slew, and the budget
       is stated in counts.
     - The characteriser logs its starts and transients, and a test holds them to the budget's counts with a
       case just past the limit. A timed CI run on 2 cores.
     - Yes: the char counts tests (char-counts-1 to 5) and the characteriser itself, which fails above 6
       starts for a cell and corner. The clean-clone CI run of commit bafd35b on 2 cores (``taskset -c
       0,1``) characterised in 814 s.
   * - 7
     - The loop and the fault copies of sign-off had no budget. A candidate costs about 70 core-seconds, and
       the inverted-leakage fault would rerun the whole loop in its copy. Four flops at 10 candidates come to
       about 60 minutes at release 3.
     - Blocks the release 2 and 3 proofs.
     - The loop is split into a measure step and a rank step, and the fault reruns only the rank step on the
       raw figures of the clean build. Each flop gets 8 candidates, and the budget has rows for the loop and
       for sign-off.
     - The loop logs its candidate and session counts, and a test holds them. The timed CI run on 2 cores.
     - No.
   * - 8
     - Parallel loop workers collide in ``signoff extract``. The second one finds the lock of the first, or,
       with its own ``--out``, both still write ``build/extracted/<cell>.spice``. Both candidates also
       overwrite the one layout and schematic path.
     - Blocks the release 2 proof.
     - A loop configuration takes its paths from a ``run`` variable. Each worker extracts with its own
       ``-D run``, ``--to`` and ``--out``, and with ``-j 1``.
     - A test extracts two candidates at once and checks the widths in each netlist. Two clean loop runs must
       give the same table.
     - No.
   * - 9
     - The first form of the CDL command writes no subcircuit. Without the kit's rcfile every device is
       reported IS MISSING and the file lands in HOME. With the rcfile the top cell comes out as comment
       lines.
     - Stops every LVS run.
     - xschem runs with the kit's xschemrc, ``top_is_subckt`` and ``lvs_netlist`` set, ``-o`` and ``-N``
       (``flow/cdl.tcl``). It writes one ``.subckt`` with PININFO.
     - ``tests/cdl.test`` runs with a clean HOME and expects one ``.subckt`` named after the cell, in the
       port order of the symbol. Removing the kit symbol path must fail, and so must a garbled schematic.
     - Yes.
   * - 10
     - The retention verdict depends on the time step. At ss 100 C with a 20 us step two of four cases wake
       inverted, while at 2 us and 200 ns all four hold. D never changes in the planned testbench, yet a D
       edge in sleep kicks VVDD by 110 mV. SLEEPB lagging by 2 ns leaves a stored 0 only 55 mV from
       mid-supply.
     - False result at ss, which could hide or fake the sleep-contact fault.
     - In sleep the step is at most 1 us, with breakpoints at every edge. D toggles both ways during sleep,
       and SLEEP and SLEEPB are skewed by 2 ns both ways.
     - Each retention case at the step bound and at a tenth of it must give the same verdict, within 10 mV.
     - Yes, retention.step_agree_mv. The sleep-contact fault (P5's only VPWR contact removed) is a
       ``[[fault]]`` of the sign-off configuration and fails retention_q1 by its figure (row P).
   * - 11
     - Dividing each loop term by the start point's value inverts the setup term, which is negative here
       (about -45 ps for dff_1 and -125 ps for the dual-stack sketch at a 1.5 ns CLK slew), and it blows up
       near zero.
     - Wrong ranking in the release 2 table.
     - A signed term is the difference from the start point divided by the start point's CLK-to-Q.
     - Rank-step tests with a negative start, a zero start, and two unequal candidates in both orders.
     - No.
   * - 12
     - An operating point with an incomplete node set fell back to gmin stepping and returned Q=0 when Q=1
       was requested. Two per-state rows came out identical and no error was raised.
     - Wrong result, for leakage per state.
     - Every leakage operating point is checked for the stored value and refused when it does not hold it.
     - A case with the wrong stored state, which must fail.
     - Yes for the sleepleak testbench, whose test feeds it an operating point that lost its state (held
       = 0, and the point is not used), and for the characteriser, whose tests feed it operating points
       that lost Q and the master's value (char-leakage-2 and 3), which must fail.
   * - 13
     - A sleeping shift32 leaks mostly through the cells that stay powered, not its flops. Each release 1
       buf_4 of the trees drew 0.9 to 1.7 nW at tt with its ``pfet_01v8`` pull-ups, so the fifteen tree
       buffers drew over a hundred times the 32 sleeping flops. The dff_1 input register (1.3 to 1.7 nW at
       tt, 7.7 to 9.9 nW at ss), the output inverter and buf_2 add more. Even with every flop and tree
       buffer at zero, a bank that counted those cells could not come below a register of kit flops with
       five clkbuf_4 and a buf_2, and no row held the comparison.
     - The block's sleep comparison with the kit can never pass.
     - The always-on cells (inv_1, buf_2, buf_4) are forced stacks with ``pfet_01v8_hvt`` pull-ups; the
       isolation cell's off devices in sleep are already an n stack. shift32's SLEEP and SLEEPB trees are
       buf_2, the clock tree buf_4. The blocksleep testbench compares the bank (the 32 retention flops and
       every cell that serves them, the output path included) with the same bank of kit cells, and
       prints the dff_1 input register and the tie cells on lines of their own, out of the bank on both
       sides. Its rows are in ``signoff/mistack.toml`` until they are locked.
     - blocksleep's breakdown by cell kind, which must sum to the total within 1%; the rows
       block_sleep_vs_kit and block_sleep_held; tests/blocksleep.test; the always-on cells against the
       kit's in ``doc/always_on.rst`` (study/always_on.tcl, tests/always_on.test).
     - Yes.
   * - A
     - A sleeping flop holds Q at a reduced swing (near 1.3 V or 0.55 V at tt). The serial output leaves the
       block through a buf_2 on the true rails, and an awake gate reading such a Q draws about 317 nA at tt
       in the probe of finding 4, against a few pA for each sleeping flop. One output can raise the block's
       sleep current by three orders of magnitude or more. Control logic that reads Q has the same problem,
       because no combinational cell sleeps.
     - Wrong block result, for sleep current.
     - An isolation cell at the serial output, which is a NAND2 on the true rails with inputs Q and SLEEPB.
       A rule on the routed netlist allows only that cell or a dff_ds_1 D to load a dff_ds_1 Q. Note that
       a NAND2 inverts Q while awake, so the block either takes its serial output inverted or the
       isolation cell adds an inverter.
     - The block netlist check, applied to the routed netlist with the isolation cell allowed, and a planted
       case that must fail.
     - Yes. ``mistack_isonand_1`` feeds the serial output (through an inverter and buf_2, so SOUT keeps its
       polarity), the check allows only a dff_ds_1 D or the isolation cell's A on a dff_ds_1 Q, and
       ``tests/block.test`` refuses the same Q on the isolation cell's SLEEPB and on a buf_2. The check
       reads the block's source netlist, not the routed one, because the flow adds no logic.
   * - B
     - The port rule holds CLK low only until SLEEP has fallen. The wake row gives Q up to 10 ns to recover
       and SLEEPB may lag by 2 ns, so a legal clock edge 1 ns after SLEEP falls meets virtual rails that
       are still partly collapsed. No testbench applies such an edge.
     - Wrong description of the port rule, which could hide a failed capture on wake.
     - CLK stays low until 10 ns after SLEEP has fallen and SLEEPB has risen. The datasheet and the Verilog
       model state the rule.
     - Every retention case ends with a clock edge at the earliest time the rule allows, and that edge must
       capture D.
     - No. It stands in ``signoff/pending`` until the retention testbench exists.
   * - C
     - With CLK low the master is transparent, so a D that keeps toggling in sleep (driven by an awake cell)
       keeps moving charge on nodes that sit on the virtual rails. Only the keepers restore it, at pA. At
       5 fF, 0.22 V and 50 MHz that is a current of 55 nA, about four decades above the keeper
       current. Each rail could move by some 0.25 V and bring a stored 0 within about 0.1 V of
       mid-supply. One toggle each way, as in the planned testbench, would not show it.
     - False result, for retention with an active D driver.
     - The keepers are sized so that Q keeps its retention margin while D toggles at the highest supported
       rate.
     - In the retention testbench the rails settle in sleep, then D toggles continuously at the highest
       supported rate until they settle again. Q must hold the same margin as with D still.
     - No. It stands in ``signoff/pending`` until the retention testbench and the keeper sizing exist.
   * - D
     - The PDK's pfet_01v8_hvt at exactly W = L = 0.42 um stops every ss transient in ngspice 45 with
       "timestep too small" at the device's inner drain node. It first showed in the logic check of
       mistack_dff_ds_1 at ss_100C_1v60, then in a lone-device transient that fails at 0.42 um square and
       runs at 0.43, 0.44, 0.45 and 0.50 um square.
     - Blocks every ss proof of the dual-stack flop.
     - The hvt devices (P5, P6, P7) are 0.45 um square, still W/L = 1 (the sizing document gives the
       derivation).
     - The logic check of sign-off at ss_100C_1v60 on the extracted mistack_dff_ds_1, and every bench at
       that corner.
     - Yes.
   * - E
     - In the characteriser's deck for mistack_isonand_1, the A arc left a pulse on A's source, and setting
       A's DC level for the SLEEPB arc did not remove it, so A kept pulsing while the SLEEPB tables were
       measured. The SLEEPB to Y fall delay came out 2198 ps where ngspice gives 568 ps for the same
       point (signoff's arcs check at tt, load 61.8 fF).
     - Wrong result, for the isolation cell's SLEEPB timing.
     - Every input source is a pulse from the start, and each side input of an arc is set to a steady
       pulse at its level.
     - Signoff's arcs check on mistack_isonand_1, SLEEPB to Y, at both corners.
     - Yes.
   * - F
     - The hold tables were filed under the D edge that goes into the stored value, as for setup. For
       hold the edge that matters is the one out of it, after the clock, so rise and fall were swapped:
       signoff's arcs check found the dff_ds_1 tt fall hold 17 ps short (120.1 ps in the table, the cell
       still failing at 137.2 ps at a CLK slew of 500 ps) and the rise hold too long.
     - Wrong result, optimistic hold.
     - ``char::constraint_order`` gives the stored value of each Liberty group, for setup and for hold.
     - The second simulation of setup and hold at one grid point of each flop, which refuses a Liberty
       copy with the hold rise and fall groups swapped (char-constraint-1 to 3, row N), and signoff's
       arcs check of every hold table.
     - Yes.
   * - G
     - A transient step of at most 20 ps puts a 27 ps output slew 9% high (buf_2 at ss, input slew
       282 ps, load 0.5 fF: 29.8 ps against 27.3 ps from signoff's ngspice run).
     - Wrong result, at the lightest loads.
     - The largest step is 5 ps on light loads, growing with the load's window (27.5 ps for that point).
     - Signoff's arcs check of every delay and slew table.
     - Yes.
   * - H
     - Q of mistack_dff_ds_1 is driven from VVDD, which dips at every clock edge through the small
       header P5 (design review row of the CLK-to-Q ratio in ``signoff/pending``). At ss with the lightest
       loads the dip takes a high Q to about 80% of the supply before Q falls, so the 20% to 80% fall slew
       depends on how far VVDD has recovered. With D set up 2.25 ns before the edge the table gave
       515.8 ps where signoff's run from rest gives 230.5 ps; with D 5 ns before the edge a probe gives
       234 ps.
     - Wrong result, in one corner of the CLK to Q fall tables; the dip is a property of the release 1
       sizing.
     - The flop timing sets D up 0.45 of the frame before the edge for every flop, so VVDD recovers as in
       a cell whose D is stable. The dip itself goes with the P5 and N5 sizing of release 2.
     - Signoff's arcs check of mistack_dff_ds_1 at ss_100C_1v60.
     - Yes for the table; the dip stays open with the CLK-to-Q ratio row.
   * - I
     - The characteriser's leakage deck on the kit's sky130_fd_sc_hd__dfxtp_1 gives 10.1 pW to 20.5 pW per
       state at tt, against 8.0 pW to 9.2 pW in the kit's Liberty: 2.25 times at CLK & D & Q. The mean of
       the eight states is 1.81 times the kit's. Why the combined models leak more than the kit's own
       tables was not looked into.
     - Doubt on every leakage figure by up to a factor of 2.25; the ratios of the sleepleak bench are not
       touched, as both flops use the same models.
     - None yet.
     - The char leakage tests: the mean within a factor of 2 (char-leak-2), and each state, a listed miss
       (char-leak-5) in ``tests/misses``.
     - Yes.

   * - J
     - The constraint sweep chains its samples in one transient, and D's PWL went straight from the last
       point of one sample to the first of the next, so D drifted linearly across the whole of the
       earlier sample, through its clock edges. In the low-pulse search of mistack_dff_1 at tt the
       master saw D near 0.8 V during the pulse, and the minimum low pulse came out 0.91 ns where a
       separate deck works at half of that.
     - Wrong result, for every constraint and pulse width, worst for the pulse widths.
     - D holds its level up to the start of each sample and then steps in one ramp of its slew; the
       dff_1 tt minimum low pulse is now 0.28 ns.
     - The char test that D moves only in ramps of its slew (char-search-7); the pulse width decks
       (char-width-1 and 2); signoff's arcs check of every setup and hold.
     - Yes.

   * - L
     - Flop internal energy was filed under the wrong events. D's fall before the second clock edge
       lay inside Q's rise window, so mistack_dff_1's Q rise_power at tt read 0.0544 pJ where a deck of
       its own gives 0.0262 pJ. The CLK fall window ended before the clock's fall had finished at the
       1.5 ns slew (0.0058 pJ against 0.0393 pJ), and D's tables held one value, measured at the
       smallest slew, across all seven slews. mistack_dff_ds_1's D windows also ended before VVDD had
       recovered (D fall 0.0235 pJ against 0.0284 pJ). Signoff compares only each pin's rise plus fall,
       which hid all of this.
     - Wrong result, for every flop energy table.
     - Each clock period of the flop deck holds CLK's two edges, the cell's settle time (1 ns, 6 ns
       for mistack_dff_ds_1), then D's edge and its lead to the next clock edge, and a Q window ends
       where D's edge begins. A section at the lightest load gives CLK's rise and fall and D's rise and
       fall at each slew, each edge in a window of its own. The mean active leakage over each window
       is subtracted.
     - ``tests/char_energy.test``: the window layout at every slew and load (char-energy-window-1 to
       8), and every energy entry of dff_1, dff_ds_1 and inv_1 at tt against a deck with one edge a run
       within 10% (char-energy-sim-1 to 3). A Liberty copy with rise and fall swapped fails for each
       cell (char-energy-swap-1 to 3).
     - Yes. dff_1's Q rise and fall are within 10% of each other, so their swap alone is not caught;
       the swapped copy fails on the other entries.
   * - M
     - The constraint search could creep. A secant guess next to one end of the bracket is taken
       whenever it lies inside the middle 90%, so along a steep push-out wall each step kept up to 0.95
       of the bracket, 0.86 after three steps. A model flop that passes down to a wall at 0.12 ns
       (pass at 0.3 ns with ratio 1.0, fail at 0.1 ns with ratio 1.8) came out at 0.234 ns. The README
       claimed an eighth of the bracket, which holds for halving only.
     - Pessimistic result, on the safe side, for setup, hold and pulse widths.
     - A step takes the secant's guess only while the bracket is no wider than the sweep's bracket
       halved once for each step before it, and halves otherwise. The table errs by less than 0.2375 of
       the sweep's bracket, with the same number of ngspice sessions.
     - The model cases creeping from the passing end and from the failing end, and the width at which
       the secant gives way (char-search-8 to 10).
     - Yes.
   * - N
     - Setup and hold had no second simulation. The search was tested on a model only, and the test of
       the hold order (char-order-1) returned the literal list it compared, so the swap of row F would
       have passed it.
     - Unchecked result, for every constraint table.
     - A deck of its own places D at the table's setup and hold of both flops at tt (CLK slew 0.5 ns,
       D slew 0.01 ns) and one search step past each, and measures CLK-to-Q against the 10% push-out.
     - char-constraint-1 and 2 (the table value passes, the step past fails), char-constraint-3 (a
       Liberty copy with the hold groups swapped fails).
     - Yes.
   * - O
     - The block netlist check matched nets by their spelling. A dff_ds_1 Q on ``stage[0]`` read as
       ``.D(stage)`` of a one-bit bus, or ``held`` driven and ``held[0]`` read, passed, and so did an
       instance that lacked a pin or named one its cell does not have.
     - Wrong block result: a sleeping Q at reduced swing could reach an awake reader unseen.
     - ``block/check.tcl`` reads the netlist with Yosys (``read_verilog``, ``hierarchy -top``,
       ``write_json``) and judges connections on its net bits, so bus bits, escaped names and assign
       aliases resolve to one net. It also refuses two drivers of a Q net, a Q on a block port, a cell
       without a view, a missing or unknown pin and a width mismatch.
     - ``tests/block.test``: block-net-1 to 6, block-drive-1 to 3, block-port-1 and 2, block-cell-2,
       block-pin-1 to 4 and block-tool-1 to 5; the real netlist passes (block-real-1).
     - Yes.
   * - P
     - The sleep-contact fault (P5's only VPWR contact removed) was caught only because the wake
       measure found no crossing, which voided the whole retention run, so no row failed by a figure.
     - False catch: a void run stood in for a measured miss.
     - The deck measures whether Q comes within 10% of its rail after wake before it measures when.
       The post prints every figure, with ``wake_ns = nan`` and the case named on stderr where Q never
       got there, and exits non-zero on a missing or garbled record. In the redrawn cell a stored 1
       sits near VPWR through sleep, so the fault moved to the footer, N5's VGND licons erased, and
       the penalty testbench catches it by its held-0 figure (row AF).
     - The ``[[fault]]`` n5_contact with ``fails = "spec:held_q_disturbance"``, retention-4.1 to 4.6
       and 5.3, and penalty-missed-1 to 5.
     - Yes.
   * - Q
     - The retention testbench read Q at the wake time with ``meas find at=``, which takes the time to
       six digits, so at 3 ms Q was read 50 ps early on a 10 ns grid (25 uV off for a stored 1 at tt).
     - Wrong result, small at tt today, up to 5 ns of timing error in general.
     - A marker source steps by 1 ps centred on 10 ns after SLEEP's 50% point, and Q is read where the
       marker crosses its middle, which meas finds to full precision.
     - figures-wake-2, against the crossing found in the bench's own waveform.
     - Yes.
   * - R
     - The clock energy ratio, the held-Q disturbance and the retention figures q1_frac_min,
       q0_frac_max and margin_v were compared with nothing independent.
     - Unchecked result, for five specification rows.
     - ``tests/bench_figures.test`` runs both testbenches at tt and decks of its own (one clock cycle
       against the bench's two, four held flops, a sleep at half the bench's step), and finds the
       figures in the waveforms itself.
     - figures-energy-1 to 4, figures-disturb-1 to 4, figures-wake-1 to 6 and figures-margin-1 to 4,
       each with copies doubled or with an edge or stored value swapped that must fail.
     - Yes. A doubled q0_frac_max (0.35 mV) is caught by the waveform comparison only, because the
       second deck's stored 0 rings about VGND by up to 0.6 mV.
   * - K
     - The low-pulse search started CLK's fall one ramp early, so the pulse between 50% points was the
       offset plus one ramp (17 ps at the 10 ps slew) while the table held the offset.
     - Wrong result, optimistic by one ramp.
     - The fall starts at the offset before the next rise, so both 50% points are the offset apart.
     - The pulse width decks (char-width-1 and 2), which build the pulse between 50% points on their
       own.
     - Yes.
   * - 14
     - Toggling D in every retention case does not fit the budget. In the review's probe at ss one core
       ran 20 us of toggling in 15.3 s, and a stored 0 still drifted after 300 us, so one settled
       case costs about 230 s and twelve cases (two stored values, three SLEEPB orders, two steps)
       about 46 minutes a corner. The settled row's window would also hold 37.6 mV of toggling ripple
       on VVDD, so that row could never pass.
     - Breaks the budget, and makes the settled row unreachable.
     - D toggles at 50 MHz with 100 ps edges only in the aligned case at the bench's step, one for
       each stored value. Settling is judged on the rails' level averaged over whole toggle periods,
       and a toggling that has not settled fails the bench. D then stops and the rails go quiet before
       the settled row's window. The margin row covers the toggling.
     - The settle criterion just past the settled row (retention-2.12 and 2.13) and on the records of a
       150-period run that has not settled (retention-toggle-2.1), the toggling run of the bench
       (retention-6.10), and the settled and margin rows of signoff.
     - Yes. 6000 periods (120 us) settle every case. ``signoff sim`` of the retention bench took 458 s
       at tt and 472 s at ss on one core. The drift at 300 us in the review's probe came with
       ngspice's default reltol of 1e-3 (row T).
   * - 15
     - Nothing judged the recovery constraint of CLK on SLEEP. Signoff's arcs and logic checks follow
       only input sequences that ``legal`` allows, so SLEEP never moves and the constraint is noted
       as not simulated. The review's probes captured correctly 1 ns after wake, so a loose Liberty
       value would pass unseen.
     - A wrong or loose constraint goes unjudged.
     - The characteriser finds the recovery time on two chained flops from a settled sleep, counted
       from the later of SLEEP falling and SLEEPB rising, and writes it into Liberty and the Verilog
       model. The retention bench ends every case with a capture at the Liberty value and prints
       whether a capture at 0.7 of it fails, or that the value is the search's floor.
     - The rows retention_capture, recovery_tight and recovery_floor of ``signoff/mistack.toml``; the
       recovery search on a model (char-recovery-1 to 15); a deck of its own at the Liberty value
       (char-wake-1 to 3); the capture against the bench's waveform (retention-5.4).
     - Yes. At both corners every tried time captures, so the value is the floor (0 ns) and the 0.7
       check holds by the floor.
   * - S
     - The characteriser sent ngspice's messages and its result lines into one log. At ss every
       transient prints model warnings, and in a wake session one of them split a result line; a
       stand-in ngspice showed the reader taking "1.2" for 1.25e-10 without an error.
     - Wrong result without an error, for any Liberty entry.
     - ngspice's messages go to a file of their own, so the result lines stay whole.
     - char-run-1, with a stand-in ngspice that writes a result line around a warning.
     - Yes.
   * - T
     - At ngspice's default reltol of 1e-3 the retention testbench's coarse step gave a stored 0 a peak
       of 0.894 V at ss against 0.744 V at the fine step, so margin_v read -0.094 V, and the rails'
       averages under a toggling D settled about 47 mV off.
     - Wrong result, for the margin row and every toggling figure.
     - The testbench runs at reltol 1e-4, where 1e-4 and 1e-5 agree within 1 mV.
     - retention-toggle-1.1, the toggling margin against a second deck at reltol 1e-5.
     - Yes. A doubled q0_frac_max is no longer caught by figures-wake-4 at this reltol, a listed miss.

   * - 16
     - The release 1 dff_ds_1 asleep draws more than the kit's dfxtp_1 awake with its clock stopped:
       6.31 times at ss_100C_1v60 and 0.376 at tt_025C_1v80 in the worst (Q, D) state, both cells
       extracted and simulated in the sleepleak testbench. Its off single-threshold pull-ups leak with
       some 0.45 V across the core, and at 100 C that costs more than the kit flop's hvt core at the
       full supply.
     - The flop has no reason to exist while it leaks more than the kit's plain flop.
     - The sleep study; the redrawn cell puts every off pull-up of the retained rails in an hvt stack,
       collapses the master behind its own sleep switches, narrows the master and latch pull-ups and
       keeps one keeper on each side.
     - sleepleak.kit_ratio_worst with the binding row sleep_vs_kit at both corners; the breakdown
       against the total just past 1% and a dropped device (sleepleak-*), the worst state in both
       orders, and the kit flop against the characteriser's leakage deck.
     - Yes. 0.0403 of the kit at tt and 1.23 at ss in the commit's signoff run, so the row holds at
       tt and stays open at ss (``signoff/pending``).
   * - 17
     - The release 1 dff_ds_1 loses data under device mismatch at ss: in the review's probe 3 of 8
       samples woke with the stored value inverted after an aligned sleep, and the run was voided
       because the wake measure found nothing, so no row showed it. The mismatch testbench finds 16 of
       30 samples holding at ss (all 30 at tt).
     - Data loss in sleep at the slow corner.
     - The redrawn cell keeps its retained rails near the real ones in sleep and keeps D's edges off
       them. The mismatch testbench runs the aligned case for both stored values, and signoff runs it
       with 30 samples at both corners.
     - The rows mismatch_q1 and mismatch_q0 of ``signoff/mistack.toml`` (``samples = 30``, both
       corners); mismatch-1 to 12 on the testbench's figures.
     - Yes. All 30 samples hold at both corners in the commit's signoff run.
   * - U
     - The characteriser's hold sample moved D to its target after edge A's fall and back at the
       offset before edge B, so for a 1.5 ns D slew the data turned back before it reached its target
       at every offset below about -0.25 ns, and the sweep went on past its window with a broken
       stimulus. The redrawn flop's hold with a slow D lies below -0.6 ns.
     - Wrong result without an error, for the slow-D hold entries.
     - D moves 1 ns after edge A, the sample refuses an offset whose D would turn back early, and the
       hold sweep runs to -1.5 ns.
     - char-hold-1 and 2, char-search-2 and 3, char-constraint-6.
     - Yes.
   * - V
     - The retention testbench's wake measure looked for Q crossing into 10% of its rail after SLEEP
       fell. A flop whose Q stays within the band through sleep has no crossing, so the measure
       failed and voided the whole run.
     - Void run, for every retention row.
     - The wake is 0 where Q never leaves the band after SLEEP falls and the last crossing into it
       otherwise.
     - figures-wake-7 to 13, with stand-in flops inside the band, leaving and coming back, and never
       reaching it.
     - Yes.
   * - W
     - A schematic netlist has no junction areas. At ss 100 C the reverse-biased junctions of a
       cut-off cell carry most of its sleep current (a 0.90 um p drain leaks 2.0 pA), so the study's
       schematic of the drawn design read 0.09 of the kit at ss where its extraction reads
       1.23.
     - Wrong conclusion of the study at the slow corner.
     - The study judges sleep current at ss only on extractions and on variants of them, and marks
       schematic figures as floors.
     - The study's table.
     - Yes.
   * - X
     - An operating point of the redrawn flop asleep does not converge from node sets: ngspice falls
       back to gmin stepping and lands on a metastable point with microamps flowing, which the
       stored-value check refused.
     - Blocks the sleep figures and the characteriser's sleep rows.
     - The sleepleak testbench, the characteriser's leakage states and its wake chains start awake
       and go to sleep in a transient; the sleep figures are read at the end of a 20 s sleep, the
       wake chains after 1 ms.
     - The sleepleak settle check (10 uV over the last 10 ms) and its held figure; char-leak-1;
       char-wake-1 to 3, whose own deck also starts awake and sleeps for 1 ms.
     - Yes.
   * - Y
     - In that 20 s transient a largest step of 100 ms flipped the latch of a chained flop at tt and
       gmin 1e-16, where 10 ms does not.
     - False data loss, a numerical one.
     - The largest step is 10 ms; a flipped latch fails the run by the held figure, never passes.
     - sleepleak.held.
     - Yes.
   * - Z
     - The redrawn flop's sleep power at tt is about 0.5 pW, where gmin 1e-15 across its junctions is
       no longer negligible: the sleep figure moves 5.7% from gmin 1e-15 to 1e-16.
     - The specification row sleep_leakage_gmin misses at tt.
     - None in this release: the row compares 1e-15 with 1e-16, which the specification fixes, and the
       1e-15 figure is the higher, so the kit ratio errs on the safe side.
     - sleepleak.gmin_pct.
     - Yes; the row stands in ``signoff/pending``.
   * - AA
     - The redrawn flop's clock inverter pull-up, a forced stack of two 0.90 um ``pfet_01v8_hvt``, gave
       CLK 1.45 times the capacitance of dff_1's CLK at tt and 1.44 at ss, past the specification's
       1.2.
     - A specification row missed; every flop loads the clock tree more.
     - Both devices are 0.45 um: CLK reads 1.11 of dff_1 at tt and 1.10 at ss (``signoff run`` on the
       extraction of 2026-12-21). They pull ckb up on CLK's fall, which does not set CLK-to-Q.
     - The row clk_cap_ratio of ``signoff/mistack.toml``.
     - Yes.
   * - AB
     - Asleep at tt the redrawn flop's VVDD climbs above VPWR: 1.89 V after 3 ms in the retention
       testbench and 1.90 V in a deck of the cell alone. Every current at the node is of femtoamps
       (P5's three fingers carry 24 fA each), so a few femtoamps that the models give move it; the
       largest one other than a channel's at the end of that sleep was 12 fA of GIDL in MP6A. The
       source was not traced further.
     - A rail level without a physical cause, of 0.02 pW at most in the sleep figures. The retention
       margin is set by the stored 0 on VGNDV, which it does not touch.
     - None in this release.
     - retention-5.2 compares the testbench's rail levels with the deck of the cell alone.
     - Yes, for the levels; nothing checks that VVDD stays below VPWR.
   * - AC
     - When a flop holding 0 goes to sleep at tt, SLEEPB's 100 ps fall couples through the footer's
       gate into VGNDV, and Q follows it down to -0.23 V with SLEEPB aligned and -0.25 V with it 2 ns
       early or late (retention testbench, and -0.23 V in the second deck of
       tests/bench_figures.test, runs of 2026-12-21).
     - A brief undershoot on the output. At 0.25 V the n junctions of the fanout stay far from
       conduction, and a receiver reads 0.
     - None in this release; a SLEEPB driver with slower edges makes it smaller.
     - No test bounds it; the retention testbench's waveforms show it.
     - No.
   * - AD
     - With the clock inverter's pull-up narrowed, the sleepleak testbench failed its own settle check at
       tt: a chained flop's node moved 10.7 uV over the last 10 ms of the 20 s sleep, against 10 uV.
       After a 40 s sleep the nodes moved by as much, while their levels at 20 s and at 40 s agreed to
       six digits: the movement was the solver's step-to-step noise at the default reltol of 1e-3, not
       a drift.
     - Every sleep row at tt void, from numerical noise.
     - The deck runs at reltol 1e-4, where those nodes move by under 3 uV and the supply currents
       agree with reltol 1e-3 within 0.1%.
     - The sleepleak settle check, still 10 uV over the last 10 ms.
     - Yes.
   * - AE
     - Under a D toggling at 50 MHz in sleep at tt, the redrawn flop's VVDD rises to 1.93 V, 0.13 V above
       VPWR, and its VGNDV holding a 0 creeps up by about 0.1 mV/us: 0.105 mV/us over the last 10 us
       after 120 us of toggling, 0.0985 after 160 us and 0.0906 after 200 us. Both rails are held by
       femtoamps in sleep, and the master's node m, which drives gates on the retained rails, is the
       one path from D to them; the mechanism was not traced further.
     - The retention testbench's toggling case failed the settled row at 120 us of toggling.
     - The toggling case runs 180 us, where the drift is 0.0932 mV/us at tt. What the rails do
       under milliseconds of toggling was not run.
     - The row settled of ``signoff/mistack.toml``, on the toggling case's drift.
     - Yes, up to 180 us of toggling.
   * - AF
     - With N5's VGND licons erased in the redrawn cell, the fault was not caught by a figure. The
       retention testbench at ss stopped on a toggling that did not settle (VGNDV drifting 0.25 mV/us),
       so retention_q0 had no value there, and the penalty testbench timed a Q that never fell with a
       meas that failed, which voided every figure of its run.
     - False catch or no catch: a void run stood in for a measured miss, as in row P.
     - The penalty deck times dff_ds_1's Q only where it crosses half of vdd and otherwise records
       the edge as missed; the post prints the clock-to-Q figures as nan, names the edge, and prints
       the rest. The fault is caught by held_q_disturbance, whose held 0 sits far above VGND.
     - penalty-missed-1 to 5; the ``[[fault]]`` n5_contact of ``signoff/mistack.toml``.
     - Yes.
   * - AG
     - The retention flop's hvtp block reaches its VPWR and right edges and starts 1.865 um inside its
       left edge. Two flops in neighbouring rows, one mirrored in x or offset by four sites, leave their
       blocks 0.025 or 0.05 um apart corner to corner, under the 0.38 um spacing (hvtp.2). The abutment
       check's sample found it once the redrawn always-on cells changed the sample.
     - DRC error in some legal placements of the flop.
     - The forced-stack cells keep their hvtp 0.38 um inside every edge, so they clear the flop and each
       other in any placement. The flop is not redrawn in this release: lowering its p strips by
       0.135 um, to keep its block 0.19 um inside every edge, broke its band wiring (li.3, licon.14 and
       poly.4 errors).
     - signoff's abutment check, open in ``signoff/pending``; the routed check on shift32, whose
       placement holds no such pair.
     - Yes, failing.
   * - AH
     - At 65% utilisation shift32 did not place: the taps, 28 um apart in a row, left stretches of
       27.5 um that hold one 17.02 um retention flop each, and the 15 rows had 30 such stretches for 32
       flops (DPL-0036).
     - The block cannot be built at a real block's utilisation.
     - Taps 18 um apart in a row (tapcell distance 9), so that each stretch holds one flop and a site.
     - signoff's routed check on shift32 at 70% utilisation.
     - Yes.
   * - AI
     - On the extracted netlists the forced-stack buffers leak about as much as the kit's, not less:
       buf_4 with A low drew 10.3 pW at tt, against 1.5 pW for its schematic, because the reverse-biased
       p junctions of its wide strips carry the current once the stacks are cut.
     - A bank of always-on cells costs about what the kit's cells cost, cell for cell.
     - The SLEEP and SLEEPB trees use buf_2, whose junctions are half of buf_4's; only the clock tree
       takes buf_4.
     - study/always_on.tcl on the extracted cells; always-on-1 and 2 against the Liberty.
     - Yes.
   * - AJ
     - Awake with A and SLEEPB high, the isolation cell's ``pfet_01v8`` pull-ups are off and it draws
       858 pW at tt and 4.8 nW at ss, against 4.3 and 9.3 pW for the kit's lpflow_inputiso1p_1.
     - Awake leakage of the block, not of the sleeping bank.
     - None in this release; forced-stack pull-ups would bring it to the others' level.
     - study/always_on.tcl.
     - No test bounds it.
   * - AK
     - In the blocksleep testbench the dff_1 input register draws 1.3 to 1.7 nW at tt and 7.7 to 9.7 nW
       at ss, 75% to 93% of each block's total, so the 1% check of the cell kinds against the total only
       sees a dropped instance that draws more than about 18 pW at tt. One sleeping flop (0.5 pW) or one
       forced-stack buffer (3 to 10 pW) left off its kind's meters would pass.
     - A weak check, for the breakdown by cell kind.
     - None in this release; a balance of each rail's current, or the bank's kinds against the bank's
       own supply, would be tighter.
     - tests/blocksleep.test plants an input register tied past its meters (a deliberate test bug),
       which the check catches.
     - Yes, for an instance of that size only.
   * - AL
     - The blocksleep testbench starts its flops from a chain of four sleeping flops and sleeps 20 s in
       all. Against a transient that shifts each pattern in and sleeps 20 s (tt, same cells), the
       totals agree within 0.08% and the banks within 1.2%, but the 32 retention flops alone differ by
       +8.8% (all 0) and -6% (alternating): their sleep power still moves after 20 s, at a rate that
       depends on how sleep began. The sleepleak testbench's settle check bounds node movement (10 uV
       over the last 10 ms), not the movement of the power.
     - The flops' sleep figures carry a spread of several per cent at tt.
     - None in this release; the spread is small against the bank's margin at tt (0.237 against 1) and
       against the miss at ss (1.32).
     - tests/blocksleep.test compares the recorded run with the reference transients (totals within
       1%, banks within 2%).
     - Yes, for totals and banks; no test bounds the flops' own spread.
   * - AM
     - Liberty and Verilog constrained wake recovery on SLEEP alone. In shift32 SLEEPB lags 0.79 ns, so a
       first edge that STA allowed lost a stored 0 at tt.
     - Wrong constraint.
     - A recovery on SLEEPB's rise too.
     - The first-edge testbench, row first_edge_capture.
     - Yes.
   * - AN
     - At ff 100 C a first clock edge at the Liberty recovery time after wake, with the wake edges from
       buf_2 leaves of eight flops, fails to capture.
     - Wrong outside tt and ss.
     - None. The README states it.
     - None, since ff is not run.
     - No.
   * - AO
     - In mistack_dff_ds_1 the wide p strip of the slave input stepped down to the narrow width
       0.235 um from the gates CK6 and m, against 0.25 um in poly.7. That gave 2 markers in the cell
       and 64 in shift32. Magic's poly.7 rule leaves out pfet_01v8_hvt, and the sign-off deck has no
       poly.7.
     - Breaks a kit rule.
     - Both gates stand 0.015 um off their columns toward their shared stack node, and the pads of
       CK5 and CK6 0.005 um left of theirs. In the views rebuilt with the fix, the flop's delay and
       transition entries moved by under 0.3% and its constraint, energy and capacitance entries by
       at most 3.6%.
     - tests/diff_extension.test runs poly.7 on every cell and on shift32, and catches the planted
       fault slave_input_nudge.
     - Yes.

Not faults
----------

The planned device sizes are legal for the model bins of the kit, which start at W = 0.42 um and
L = 0.15 um, and N5 at L = 0.50 um simulates. Each ngspice run needs about 100 MB. A settling transient of
5 ms costs about 3 s, but "settled" needs a stated criterion, and the settled row of the specification gives
it.
