Sizing of the dual-stack flip-flop
==================================

``mistack_dff_ds_1`` places the master-slave core of ``mistack_dff_1`` on two pairs of virtual
rails. The clock inverter and buffer, the master feedback, the slave and the output driver sit
between VVDD and VGNDV, behind one header P5 and one footer N5, each beside a keeper of the opposite
type, as the dual-stack method of the thesis (Development and Analysis of a Dual Stack Approach for
Low Leakage and High Performance VLSI Design, section 3.1.1.7) does for a chain of inverters. These
rails hold the stored value through sleep. The master's input stage and inverter sit between VVDDX
and VGNDX, behind the sleep switches P5X and N5X with no keeper, and collapse in sleep, so that a D
toggling in sleep moves no charge on the retained rails.

Every pull-up on the retained rails is a ``pfet_01v8_hvt`` in a stack: the clocked stages are stacks
already, and the clock inverter, the clock buffer, the slave inverter and the output driver have
forced-stack pull-ups of two devices (section 3.1.1.3 of the thesis). The collapsing master keeps the
logic devices.

The sleep study (``doc/sleep_study.rst``) found where the release 1 cell's sleep current went and why
these sizes leave the thesis's. The release 2 loop stretches the widths of the sleep devices within the
ranges below.

Sizing table
------------

.. list-table::
   :header-rows: 1
   :widths: 16 30 22 8 8

   * - Devices
     - Role
     - Model
     - W (um)
     - L (um)
   * - MP1A, MP1B
     - clock inverter, forced-stack pull-up
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.45
     - 0.15
   * - MP2A, MP2B
     - clock buffer, forced stack
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.90
     - 0.15
   * - MP6A, MP6B
     - slave input, clocked stack
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.90
     - 0.15
   * - MP9A, MP9B
     - output driver, forced stack
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.90
     - 0.15
   * - MP5A, MP5B, MP7A, MP7B, MP8A, MP8B
     - master feedback, slave inverter and slave feedback
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.45
     - 0.15
   * - MP3A, MP3B, MP4
     - master input and master inverter, on the collapsing rails
     - sky130_fd_pr__pfet_01v8
     - 0.45
     - 0.15
   * - MN1 to MN9 (MN2 and MN7 as forced stacks)
     - core pull-downs
     - sky130_fd_pr__nfet_01v8
     - 0.45
     - 0.15
   * - P5
     - header, VPWR to VVDD, gate SLEEP, three fingers of 1.00
     - sky130_fd_pr__pfet_01v8_hvt
     - 3.00
     - 0.15
   * - N6
     - keeper, VPWR to VVDD, gate VPWR
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.42
   * - N5
     - footer, VGNDV to VGND, gate SLEEPB, two fingers of 1.45
     - sky130_fd_pr__nfet_01v8
     - 2.90
     - 0.50
   * - P6
     - keeper, VGNDV to VGND, gate VGND
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.45
     - 0.45
   * - P5X
     - sleep switch, VPWR to VVDDX, gate SLEEP
     - sky130_fd_pr__pfet_01v8_hvt
     - 1.00
     - 0.15
   * - N5X
     - sleep switch, VGNDX to VGND, gate SLEEPB
     - sky130_fd_pr__nfet_01v8
     - 1.00
     - 0.50

Derivation
----------

The thesis sizes the logic of its dual-stack chain at W/L = 3 for the nMOS and 6 for the pMOS, and every
other device at W/L = 1 (chapter 6 with Tables III and IV). Release 1 took those ratios with the logic
length of 0.15 um (0.45 um n, 0.90 um p), put the whole core on one pair of virtual rails and gave
P5, N5 and two keepers on each side about 0.45 um square. The sleep study moves the design away from
it in five ways.

- The thesis's core is single-threshold. An off ``pfet_01v8`` of 0.90 um at full drain voltage leaks
  237 pA at tt and 1.5 nA at ss 100 C, and an off ``pfet_01v8_hvt`` of the same size 0.005 pA and
  0.44 pA, while an off ``nfet_01v8`` of 0.45 um leaks 0.05 pA and 0.24 pA. The release 1 core's off
  pull-ups set its sleep current, so every pull-up that is off in sleep on the retained rails is an
  hvt device in a stack, the device that the device table allows for stack and sleep pull-ups.
- A D edge in sleep switches the master, and on the retained rails its charge comes from VVDD and goes
  to VGNDV, since both sleep devices are off: one edge lifted VGNDV by 0.44 V at tt in the study, and
  a toggling D drove both rails to the keepers' levels. The master's input stage and inverter
  therefore collapse behind P5X and N5X, and only the gates of the retained master feedback and slave
  input see the master's node m.
- The clock inverter's pull-up is on through sleep, since CLK is low, so its threshold does not
  matter for the sleep current. It is an hvt forced stack all the same, so that one hvtp block,
  from the master to the right edge, covers every pull-up but the master's: an hvtp gap around a
  lone svt device in the middle of the cell gave hvtp width and spacing errors where rows of the
  cell abut with flips and offsets. Its two devices are 0.45 um: at 0.90 um they made CLK's
  capacitance 1.45 times dff_1's at tt, past the specification's 1.2, and 0.45 um brings it to
  1.11 (``signoff run`` on the extraction of 2026-12-21). The pull-up drives ckb up on CLK's fall,
  which is not the edge that sets CLK-to-Q.
- At ss 100 C the reverse-biased junctions of the nodes dominate once the channels are cut: a p drain
  of 0.90 um at a low node leaks about 2 pA, whatever the reverse voltage above 0.1 V. The master and
  latch pull-ups are therefore 0.45 um. The clock buffer, the slave input and the output driver keep
  0.90 um, because they set CLK-to-Q.
- Every keeper end is a junction reverse-biased by the whole supply in sleep (an nfet between VPWR and
  VVDD in the substrate, a pfet between VGNDV and VGND in the n well), about 1.6 pW each at ss 100 C.
  One keeper on each side keeps the clamp and halves the ends of the thesis's two-deep keepers.
- With the header and footer at W/L = 1, P5 and N5 carry every edge of the core, the virtual rails
  bounce on each clock edge and CLK-to-Q doubles. P5 is three fingers of 1.00 um at the logic length and
  N5 two fingers of 1.45 um at the sleep length of the rule table, 0.50 um, which stands in for the
  thesis's high-threshold nMOS. P5X and N5X carry only the master's edges and are one finger of 1.00 um.

The hvt keeper P6 stays 0.45 um square. At 0.42 um square the PDK's ``pfet_01v8_hvt`` model stops every
ss transient in ngspice 45 with "timestep too small" at the device's inner drain node, while 0.43 um and
up run at every corner.

Loop ranges
-----------

The generator ``cells/dff_ds_1/mistack_dff_ds_1.tcl`` takes the sleep widths from ``MISTACK_SIZES`` and
refuses a width outside its range. Each range is what the generator's geometry holds, and
``tests/layout.test`` draws the cell at the top of every range (clean between taps in Magic's full
rules) and refuses one grid step past each end.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Range of W (um)
   * - p5
     - one finger of P5
     - 0.45 to 1.00
   * - keeper_n
     - N6
     - 0.42 to 0.84
   * - keeper_p
     - P6
     - 0.45 to 0.84
   * - n5
     - one finger of N5
     - 0.50 to 1.45
   * - p5x
     - P5X
     - 0.45 to 1.00
   * - n5x
     - N5X
     - 0.50 to 1.00
