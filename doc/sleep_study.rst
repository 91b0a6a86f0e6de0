Sleep study of the dual-stack flip-flop
=======================================

The release 1 ``mistack_dff_ds_1`` held its state in sleep on one pair of virtual rails, with the
thesis's sizing (every core device single-threshold, P5, N5 and two keepers on each side at about
0.45 um square). Asleep it drew 6.3 times what the kit's ``sky130_fd_sc_hd__dfxtp_1`` draws awake
with its clock stopped at ss_100C_1v60, and 16 of 30 mismatch samples lost their value there. This
study finds where that current goes, measures candidate sleep networks, and chooses the design that
is now ``mistack_dff_ds_1``. Its sizes and their reasons are in the sizing document.

Runs
----

Every figure below comes from the project's own testbenches (sleepleak, retention, mismatch and
penalty) through ``signoff sim``. ``tclsh study/run.tcl`` writes the candidates' netlists with
``study/candidates.tcl``, runs the four testbenches on each at both corners (30 mismatch samples)
and keeps each run's figures in ``build/study/figures``; ``tclsh study/table.tcl`` prints the table
of the candidates. The two variants of the drawn cell's extraction, with the header or the footer
always on and its keeper dropped, run the sleepleak and penalty testbenches only (the run of
2026-12-21 on the extraction of the chosen cell). The figures of the drawn cell come from
``signoff run signoff/mistack.toml`` of the commit that adds it, and those of single devices from
``tclsh study/devices.tcl FOLDER``.

A schematic candidate is a netlist without junction areas or wiring. At tt that changes little, but
at ss 100 C the reverse-biased junctions of a cut-off cell carry most of its sleep current, so a
schematic's sleep figure at ss is a floor and can be far below the drawn cell's (row W of the design
review).

Where the release 1 cell's current goes
---------------------------------------

The sleepleak testbench gives the power of every device of the sleeping flop, grouped by its nets.
For the release 1 extraction (its layout and schematic at commit a70a0cc, extracted again by
``study/run.tcl``), with Q = 0 and D = 0, in pW:

.. list-table::
   :header-rows: 1

   * - Corner
     - Master
     - Clock
     - Slave
     - Output driver
     - Keepers
     - Sleep devices
     - Total
     - Kit flop awake
   * - tt_025C_1v80
     - 0.45
     - 0.44
     - 0.44
     - 0.43
     - 3.19
     - 0.04
     - 5.00
     - 16.5
   * - ss_100C_1v60
     - 19.1
     - 15.4
     - 16.4
     - 13.4
     - 97.5
     - 4.6
     - 166
     - 26.4

The whole core current crosses the keepers, which drop about 1.1 V of the 1.6 V at ss, so they
dissipate the most; the current itself is set by the core. The core sits on about 0.45 V between its
rails, and its off ``pfet_01v8`` devices leak nearly as if it had the full supply: one of 0.90 um leaks
237 pA at tt and 1.5 nA at ss with its drain at the full supply, where a ``pfet_01v8_hvt`` of the same
size leaks 0.005 pA and 0.44 pA, and an ``nfet_01v8`` of 0.45 um 0.05 pA and 0.24 pA. Two hvt devices in
series leak 0.0001 pA and 0.11 pA. A p drain of 0.90 um reverse-biased by the supply carries 1.5 pA at
tt and 2.0 pA at ss whatever the channel does, which at ss is as much as an off hvt channel.

Candidates
----------

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 10 10 12

   * - Candidate
     - Netlist
     - Sleep against the kit, worst state (tt / ss)
     - Retention margin, V (tt / ss)
     - Mismatch samples held (tt / ss)
     - Wake, ns (tt / ss)
     - CLK-to-Q against dff_1 (tt / ss)
   * - release 1, thesis sizing
     - drawn, 28 sites
     - 0.376 / 6.31
     - 0.004 / 0.033
     - 30 / 16
     - 1.36 / 2.30
     - 2.16 / 2.33
   * - release 1
     - schematic
     - 0.412 / 5.18
     - -0.063 / -0.350
     - 30 / 16
     - 0.82 / 1.36
     - 1.77 / 1.96
   * - keepers 1.0 um long
     - schematic
     - 0.344 / 3.91
     - -0.102 / -0.802
     - 30 / 5
     - 0.84 / none
     - 1.77 / 1.95
   * - keepers three deep
     - schematic
     - 0.378 / 4.52
     - -0.073 / -0.802
     - 30 / 12
     - 0.83 / none
     - 1.77 / 1.96
   * - keepers one deep
     - schematic
     - 0.485 / 6.37
     - -0.048 / -0.228
     - 30 / 27
     - 0.80 / 1.30
     - 1.77 / 1.96
   * - slave latch alone retained
     - schematic
     - lost / lost
     - -0.423 / -0.828
     - 30 / 11
     - 0.20 / none
     - 1.46 / 1.54
   * - forced-stack latch
     - schematic
     - 0.336 / 4.22
     - -0.023 / -0.292
     - 30 / 25
     - 0.89 / 1.46
     - 1.96 / 2.16
   * - hvt stacks, master retained
     - schematic
     - 0.0786 / 0.0924
     - -0.069 / 0.040
     - 30 / 30
     - 0.14 / 0.06
     - 1.70 / 1.76
   * - hvt stacks, master collapsing
     - schematic
     - 0.0910 / 0.0867
     - 0.414 / 0.422
     - 30 / 30
     - 0.04 / 0.05
     - 2.07 / 2.10
   * - hvt stacks, master collapsing (chosen)
     - drawn, 37 sites
     - 0.0403 / 1.23
     - 0.478 / 0.594
     - 30 / 30
     - 0.051 / 0.051
     - 2.02 / 2.08
   * - the chosen cell, header always on, no header keeper
     - drawn, varied
     - 0.0425 / 1.11
     - not run
     - not run
     - not run
     - 2.02 / 2.08
   * - the chosen cell, footer always on, no footer keeper
     - drawn, varied
     - 0.126 / 1.11
     - not run
     - not run
     - not run
     - 2.02 / 2.08

The margin is the least distance of Q from mid-supply on its own side, from sleep entry to the wake
time, over every case of the retention testbench, D still and toggling. "Lost" marks a sleepleak run
in which a state lost its value, and "none" a wake in which Q never came within 10% of its rail. The
area of a schematic candidate is not known; the drawn cells are 28 and 37 sites of the 0.46 um by
4.08 um site.

Every single-threshold candidate stays several times above the kit at ss. Longer or deeper keepers
lower the current only by the body effect and narrow the sleeping swing, so the margin falls and
mismatch samples lose their value. Retaining the slave latch alone lets Q and the slave's input stage
float. A forced-stack latch alone leaves the clock buffer, the master and the output driver leaking.

The candidates with every off pull-up an hvt stack reach less than a tenth of the kit on their
schematics at both corners. Two of them were drawn. With the master on the retained rails, a D edge in
sleep switches the master with charge from VVDD into VGNDV, because both sleep devices are off: one
edge lifted VGNDV by 0.44 V at tt, a toggling D held both rails at the keepers' levels, and the drawn
cell read a margin of -0.021 V at tt and a settled drift of 0.31 mV/us at ss (``signoff sim`` of the
retention testbench on that extraction, whose layout was not kept). With the master's input stage and
inverter collapsing behind their own sleep switches, D moves no charge on the retained rails, and
every retention row holds with a wide margin. The collapsing master costs junction leakage at ss,
since its floating nodes reverse-bias every junction of the six devices: the drawn cell with the
master retained read 1.04 of the kit at ss, and the chosen cell reads 1.23.

Chosen design
-------------

The chosen design is the one drawn with a collapsing master: every off pull-up on the retained rails
an hvt stack, the master and latch pull-ups and the clock inverter's at 0.45 um, one keeper on each
side, and a header and footer wide enough for the core's edges. Against release 1 it draws 9.3
times less at tt and 5.1 times less at ss, holds every mismatch sample at both corners, wakes in
0.05 ns at both corners, and its CLK-to-Q against dff_1 falls from 2.16 to 2.02 at tt.

It still draws 1.23 times the kit flop at ss 100 C, so the specification row ``sleep_vs_kit``
stays open for that corner. What remains at ss is almost all junction leakage: the keepers' four
ends, reverse-biased by the whole supply in sleep, the collapsing master's six devices, and the p
drains of the wide clock buffer and output driver. The variants of the drawn cell show the next step:
with the header always on and its keeper gone the cell reads 1.11 of the kit at ss, with the
footer always on and its keeper gone 1.11, but the footer is what holds the sleep current at
tt to a few percent of the kit (0.126 without it). The study would next drop the header side,
whose keeper saves nothing once every pull-up on the retained rails is an hvt stack, draw the
collapsing master with the fewest junctions, and narrow the clock buffer and output driver where
CLK-to-Q allows.
