# Mistack

Mistack is a SKY130 standard-cell library of retention flip-flops for always-on control logic
that is idle most of the time. Its flops keep their state in sleep at a small fraction of a
plain flop's leakage, using the forced-stack, sleepy-stack and dual-stack techniques. Every cell
is drawn by the project's own Magic generators and checked against its xschem schematic.

The testbenches compare the dual-stack flop with the project's own plain flop `mistack_dff_1`
in CLK-to-Q, clock energy and CLK capacitance, and its sleep power with the PDK's
sky130_fd_sc_hd__dfxtp_1 awake with its clock stopped, both extracted by `signoff extract` and
simulated in the same testbench. A datasheet that sets each flop beside the PDK's flop in area,
delay, energy and leakage is not written yet and stands in `signoff/pending`.

## Cells

| cell | function | state |
|---|---|---|
| mistack_tap_1 | nwell tie to VPWR and substrate tie to VGND | drawn |
| mistack_fill_1, mistack_fill_2 | rails and wells only | drawn |
| mistack_dff_1 | plain master-slave flip-flop, the reference for the retention flops | drawn, characterised |
| mistack_dff_ds_1 | dual-stack retention flip-flop | drawn, characterised |
| mistack_inv_1 | inverter, forced stack | drawn, characterised |
| mistack_buf_2 | buffer, forced stack | drawn, characterised |
| mistack_buf_4 | clock-tree buffer, forced stack | drawn, characterised |
| mistack_tiehi, mistack_tielo | constant 1 and 0 | drawn, characterised |
| mistack_isonand_1 | NAND of A and SLEEPB on the true rails, to isolate a sleeping flop's Q | drawn, characterised |

### Ports of a retention flop

| port | direction | rule |
|---|---|---|
| CLK | input | rising-edge clock; low before SLEEP rises, through sleep, and until the wake recovery time after the later of SLEEP falling and SLEEPB rising |
| D | input | data; may toggle in sleep |
| SLEEP | input | 1 in sleep |
| SLEEPB | input | complement of SLEEP in every legal state, from the sleep tree |
| Q | output | stored value; in sleep it follows the virtual rails (a stored 0 up to about 0.35 V at tt) |
| VPWR, VGND | supply | rails |
| VPB, VNB | body | nwell and substrate, tied by `mistack_tap_1` |

The wake recovery time is characterised at each corner and written into Liberty as
`recovery_rising` constraints related to CLK on SLEEP's fall and on SLEEPB's rise, because in a
block either can come later, and into the Verilog model as `$recovery` checks on `negedge SLEEP`
and `posedge SLEEPB` whose violation makes Q unknown. At both corners every tried time captures,
so the value is the search's floor of 0 ns (`recovery_floor` in the rule table), and at these two
corners a clock edge may come together with the later of the two wake edges. With fast nfets at
100 C (ff at 1.6 V and 1.8 V) a clock edge at that time fails to capture when SLEEP and SLEEPB come
from buf_2 leaves of eight flops, as in shift32, so the value holds at the characterised corners
only.

A sleeping retention flop holds Q between its virtual rails, short of the real ones, so only another retention flop's D or the
isolation cell's A may read it. `block/check.tcl` enforces this on a block netlist.

## Characterisation

`char/char.tcl` characterises every cell with the project's own ngspice runs on the netlists that
`signoff extract` writes, at tt_025C_1v80 (1.8 V, 25 C) and ss_100C_1v60 (1.6 V, 100 C), and writes
`views/lib/mistack_<corner>.lib` and the specify blocks of `views/verilog/<cell>.v`. A job is one
cell, one corner and one kind of table (combinational timing, flop timing, constraints, leakage); a
worker for each core runs one job at a time in its own folder under `build/char`, one ngspice
session a job (the constraints take a sweep and three secant sessions), with one thread. Every deck
includes the kit's `libs.tech/combined/sky130.lib.spice` at the corner and sets gmin to 1e-15.

- delay and slew: 7 input slews by 7 loads (`slew_N`, `load_N` in the rule table), 20% to 80%
  slews, 50% delays, straight input ramps. Each arc's input rests low at the operating point, rises
  at 0.2 ns and falls half a period later (5 ns times one plus the load over 50 fF), so a
  rising-input entry is a first edge and a falling-input entry follows a rise. The inner node of a
  forced stack drifts while its devices are off, so an always-on cell's output rises later than its
  table on the first falling input edge after a long idle, and falls earlier on a rising input edge
  soon after a fall.
- internal energy: the VPWR and VPB energy of a window that holds exactly one event, less the mean
  active leakage over the window and, where the output rises, the load's CV2. A flop's Q entries are
  a clock cycle that moves Q less one that holds it, its CLK entries one CLK edge with Q held, and its
  D entries one D edge with CLK low, at each of D's seven slews. Each window ends the cell's settle
  time after its last edge (1 ns, and 6 ns for mistack_dff_ds_1, whose VVDD recovers slowly).
- setup and hold: 3 CLK slews by 3 D slews, the D-to-CLK offset at which CLK-to-Q is pushed out by
  10%, from a sweep in one transient and three secant or halving steps. A step takes the secant's
  guess only while the bracket is no wider than the sweep's bracket halved once for each step before
  it, and halves otherwise. The table holds the last passing offset, so it errs on the safe side by
  less than 0.2375 (0.95/4) of the sweep's bracket.
- minimum CLK pulse widths, by the same search.
- the wake recovery time of the dual-stack flop: two flops in a chain storing different values
  start awake (an operating point with node sets on their storage nodes and virtual rails), sleep
  for 1 ms, then SLEEP falls with SLEEPB aligned or 2 ns late, and CLK rises a time t after the later
  of the two edges. SLEEP, SLEEPB and CLK are ramps of `slew_1` (0.01 ns). The capture works when,
  5 ns after the edge, the first flop's Q is within 10% of the new D's rail and the second's within
  10% of the first flop's old value. The value is the greatest over both stored values and both
  SLEEPB orders of the least t that works, found by the same sweep and steps in the constraint
  sessions, or the floor where every tried t works. The chains run in a circuit of their own in
  those sessions, which includes the corner's section of the combined model file line by line,
  since a second `.lib` of the whole file would cost 20 to 40 s to load.
- input capacitance from the charge a pin takes over a swing.
- leakage from DC operating points of every input and stored state, each checked to have kept its
  stored value. The dual-stack flop's sleep states are rows of `leakage_power` with `when` on SLEEP,
  SLEEPB, D and Q. An operating point of the sleeping flop does not converge from node sets, so its
  states start awake, go to sleep after 10 ns and are read at the end of a 20 s transient with a
  largest step of 10 ms; its master is not checked asleep, because it collapses.

`build/char/counts.tsv` logs the ngspice starts and transients of every job, and the run fails above 6
starts for a cell and corner.

Signoff's liberty, logic and arcs checks judge the tables. Signoff compares only a pin's rise plus
fall energy and simulates neither the pulse widths nor the SLEEP and SLEEPB capacitance, so the
project's tests check these against decks of their own or hand calculations at one point each:

| test file | what it compares |
|---|---|
| `tests/char_energy.test` | every internal energy entry of dff_1, dff_ds_1 and inv_1 at tt, at the smallest and largest slew, against one edge a run |
| `tests/char_constraints.test` | setup and hold of both flops at tt at CLK slew 0.5 ns and D slew 0.01 ns: the table value must pass and one search step past it must fail |
| `tests/char_figures.test` | the minimum pulse widths of dff_1, and the SLEEP and SLEEPB capacitance against a hand-calculation bound evaluated on the extracted netlist |
| `tests/sleepleak.test` | the kit flop's awake power in one state from the sleepleak testbench against the characteriser's leakage deck on the same netlist |
| `tests/mismatch.test` | the mismatch testbench's figures just past their limits, and its missing and garbled records |
| `tests/char_leakage.test` | the sleep rows of the dual-stack flop against the sleepleak testbench, and the leakage deck on the kit's sky130_fd_sc_hd__dfxtp_1 against the kit's Liberty |
| `tests/specify.test` | which Liberty entry each specify value of the Verilog views is: a delay is the tt entry at the smallest slew and load, a setup or hold the greater of its rise and fall entries there, a width the minimum pulse width |
| `tests/char_recovery.test` | the capture of two chained flops at tt at the Liberty recovery time, in a deck of its own |
| `tests/retention_toggle.test` | the toggling margin of the retention testbench against a deck of its own, and the settle criterion on a run that has not settled |
| `tests/bench_figures.test` | the clock energy ratio, the held-Q disturbance and the retention figures of the testbenches against decks of their own |
| `tests/firstedge.test` | the wake edges, the capture edge and the captured values of the first-edge testbench against a second measurement of its recorded waveforms |

The testbenches run on the extracted netlists at tt_025C_1v80 and ss_100C_1v60 and print the figures
that the locked specification rows and the rows of `signoff/mistack.toml` judge. The sleepleak
testbench is a command (`tclsh bench/sleepleak.tcl run`): it writes each (Q, D) state awake, puts the
flop to sleep for 200 ms in a transient and takes the power of every source at its end, for
dff_ds_1 asleep (D ideal and from a second sleeping flop), dff_1 awake and the kit's dfxtp_1 awake,
the latter two with CLK low and from `build/extracted`. It also gives the power of every device of the
sleeping flop, grouped into master, clock, slave, output driver, keepers and sleep devices, and fails
when the groups miss the total by more than 1% or a node still moves by more than 10 uV over the
last 10 ms. An operating point from node sets alone lands on a metastable point of this flop.
The mismatch testbench (`bench/mismatch.sp`) runs the aligned sleep of the retention testbench for
both stored values in a 500 us sleep, and signoff runs it with 30 mismatch samples at both corners;
every sample must hold its value at the wake time. The retention
testbench is a command (`tclsh bench/retention.tcl run`), because it reads the wake recovery time of
its corner from the Liberty. It runs three decks from `bench/retention.sp`: the sleep cases at the
bench's step, each ending with a capture by two chained flops at the recovery time; the same cases
at a tenth of the step, without the chain; and, for each stored value, a case in which D toggles at
50 MHz for 9000 periods, until the rails' level averaged over 1 us blocks drifts no more than the
settled row allows, then stops before the settled window. In the clean-clone CI run of commit
6c27324 on two cores the retention testbench took about 369 s at tt and 370 s at ss, each corner
on one core, and 881 s and 909 s in the signoff run of 2026-12-21 before it. The first-edge
testbench (`tclsh bench/firstedge.tcl run`) wakes two chains of two retention flops, storing 0 and
1, after 1 ms of sleep in which D turns to the other value. SLEEP, SLEEPB and CLK reach the flops
through trees as in shift32 (a buf_2 root and leaf, an inv_1 ahead of a buf_2 root and leaf, and a
buf_4 root and leaf), each root driving four leaves and each leaf eight flops and 5 fF of wire. A
probe run with a late edge gives the trees' delays, and timed runs then bring the first CLK edge to
the flop pins between 0 and 5 ps after the earliest time that the recovery constraints of the
corner's Liberty allow. `captured` is 1 when both chains capture there. It took about 33 s at tt
and 37 s at ss in the same CI run. The blocksleep testbench
(`tclsh bench/blocksleep.tcl run`) writes SPICE netlists of `block/shift32.v` asleep and of
`block/shift32_kit.v`, the same register from the PDK's cells, awake with CLK low, from the extracted
cells, holding the patterns all 0, all 1 and alternating. It gives the power of every source by cell
kind, the input register and the tie cells on lines of their own and out of the bank, and prints
`kit_ratio`, the worst ratio of the two banks. The state is reached from a sleeping chain of four
flops a pattern, whose nets start the block's flops, because a transient that shifts the pattern in
and sleeps 20 s takes 14 minutes a pattern and an operating point of the sleeping block does not
converge (the testbench's comments give the figures). The sizing of the dual-stack flop and its
derivation from the thesis are in `doc/sizing.rst`, and the study that chose them in
`doc/sleep_study.rst`.

The row is 4.08 um high (12 tracks of 0.34 um) on the site `mistack_site` (0.46 um wide). Row
cells are tapless, so a block places `mistack_tap_1` within 15 um of every cell along each well.

The cells that stay powered while the flops sleep (inv_1, buf_2, buf_4 and the isolation cell) are
always-on cells, described with their figures against the PDK's cells in `doc/always_on.rst`. Their
pull-ups are forced stacks of two `pfet_01v8_hvt`, their pull-downs stacks of two `nfet_01v8`.
Their hvtp stays 0.38 um inside every cell edge, because the retention flop's hvtp reaches its VPWR
and right edges, and their p strips hang from 3.52 um (`hvt_pdiff_top`) to leave room for it.
Every number of the template is in the rule table `tech/template.tcl`. What is planned and not
built yet is listed in `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `tech/template.tcl` | rule table of the row template |
| `layout/` | Magic Tcl library: cell frame, strips, gates, contacts, band wiring |
| `cells/<base>/` | per cell: xschem schematic and symbol, layout generator, behavioural Verilog |
| `flow/` | CDL, layout, site LEF and Verilog steps, and the poly.7 check |
| `char/` | characteriser: decks, searches, Liberty and specify writers |
| `views/` | generated views, committed: CDL, .mag, LEF, Liberty, Verilog |
| `block/` | the shift32 test block: netlist generator, OpenROAD flow, Magic GDS step, netlist check |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `bench/` | ngspice testbenches (retention, first edge after wake, sleep leakage, the block asleep, active-mode penalty, retention under mismatch) and their post scripts |
| `study/` | the sleep study's candidate netlists and the script that runs the testbenches on them; the always-on cells against the PDK's |
| `doc/` | design review, sizing of the dual-stack flop, sleep study, always-on cells |
| `tests/` | tcltest suite |

The sign-off command checks each cell with the kit's KLayout deck and Magic's full rules, but
neither applies poly.7 (diffusion 0.25 um past a gate, as source or drain) to every device. The
KLayout deck has no poly.7, and Magic's poly.7 rule leaves out `pfet_01v8_hvt`. `flow/diff_extension.tcl`
runs the rule with KLayout, in the form of the kit's `sky130A.lydrc`, whose front-end group is off as
shipped. `tests/diff_extension.test` runs it on every cell and on the routed shift32. The cells'
diffusion stays inside their edges, so an abutted row holds the same devices as its cells.

## Block

`block/shift32` is a 32-stage shift register of `mistack_dff_ds_1`, registered at its input by
`mistack_dff_1`, with a buf_4 clock tree and buf_2 trees for SLEEP and SLEEPB (SLEEPB made by an
inv_1), each a root and four leaves, and its serial output isolated by `mistack_isonand_1`. Every
row cell is instantiated by name. The clock tree is written into the netlist; the flow does not build
one. `block/flow.tcl` places and routes it with OpenROAD on `mistack_site` at 65% utilisation, with
taps 18 um apart in each row and staggered by 9 um, so that the stretch between two taps holds one
retention flop. `block/gds.tcl` writes its GDS with Magic from the DEF and the cells' layouts, and
`block/timing.tcl` reports the clock skew and the worst hold and setup slack at both corners from
the routed block's extracted wiring (`build/block/timing.rpt`). `block/shift32_kit.v` is the same
register built from the PDK's dfxtp_1, clkbuf_4 and buf_2, for the blocksleep testbench.

## Commands

    make          # builds every view into build/, extracts every cell with signoff extract and
                  # characterises them (make JOBS=N sets the workers, by default one a core)
    make test     # runs the tcltest suite and signoff run signoff/mistack.toml
    make views    # copies the built views over the committed ones

`tests/all.tcl` prints passed, failed, skipped and listed misses: a test named in `tests/misses`
fails today, runs and prints, and does not fail the suite; it fails the suite once it passes, so
that the list is mended.

`.ci/run` installs the Debian packages it uses, runs `make test` with an empty HOME and prints
`signoff/pending` at the end.

## Tools

The flow needs Magic 8.3, xschem 3.4, netgen, ngspice 45, KLayout, OpenROAD, OpenSTA, Yosys,
tclsh 8.6 with tcllib and tcltest, GNU patch, the SKY130 PDK under `$PDK_ROOT`, the flow folder
of OpenROAD-flow-scripts under `$FLOW_HOME` (the block reads the sky130hd technology LEF from
its platform), and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/mistack.toml` is signed off. A run that ends `SIGNOFF OPEN` has failed items that all stand in
`signoff/pending`.
