Sizing of the dual-stack flip-flop
==================================

``mistack_dff_ds_1`` places the core of ``mistack_dff_1`` (clock inverters, master, slave and output
driver, 26 devices) between a virtual supply VVDD and a virtual ground VGNDV. One header and one footer
serve the whole core, each beside a series keeper, as the dual-stack method does for a chain of
inverters. Release 1 takes every size from the thesis (Development and Analysis of a Dual Stack
Approach for Low Leakage and High Performance VLSI Design) and rescales it to SKY130. Nothing here is
tuned to a figure. The release 2 loop stretches the widths of the sleep devices within the ranges below.

Sizing table
------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 26 10 10 8

   * - Devices
     - Role
     - Model
     - W (um)
     - L (um)
     - W/L
   * - MN1 to MN9
     - core nfets
     - sky130_fd_pr__nfet_01v8
     - 0.45
     - 0.15
     - 3
   * - MP1 to MP9
     - core pfets
     - sky130_fd_pr__pfet_01v8
     - 0.90
     - 0.15
     - 6
   * - P5
     - sleep header, VPWR to VVDD, gate SLEEP
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.45
     - 0.45
     - 1
   * - N6, N7
     - series keeper, VPWR to VVDD, gates at VPWR
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.42
     - 1
   * - N5
     - sleep footer, VGNDV to VGND, gate SLEEPB
     - sky130_fd_pr__nfet_01v8
     - 0.50
     - 0.50
     - 1
   * - P6, P7
     - series keeper, VGNDV to VGND, gates at VGND
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.45
     - 0.45
     - 1

Derivation
----------

The thesis sizes each inverter of its chain for equal rise and fall times with W/L = 3 for the nMOS and
W/L = 6 for the pMOS, rather than at the minimum size (section 5.1). For the dual-stack inverter chain it
keeps those logic sizes and gives every other transistor W/L = 1 (chapter 6, the opening of the
simulation results, with section 6.1 and Tables III and IV for the results at 65 nm). The core of both
flops is therefore sized at W/L = 3 and 6 with the logic length of the rule table, L = 0.15 um, which
gives 0.45 um and 0.90 um.

The dual-stack devices keep W/L = 1 at the PDK's minimum width of 0.42 um, so W = L = 0.42 um, with
two exceptions:

- N5 takes the sleep length of the rule table, L = 0.50 um, and so W = 0.50 um. The long channel is the
  SKY130 stand-in for the thesis's high-threshold nMOS sleep transistor.
- The hvt pfets (P5, P6, P7) are 0.45 um square. At exactly 0.42 um square the PDK's
  pfet_01v8_hvt model stops every ss transient in ngspice 45 with "timestep too small" at the device's
  inner drain node. A lone-device transient (one hvt pfet switching a 5 fF load) failed at ss 100 C
  at 0.42 um square and ran at 0.43, 0.44, 0.45 and 0.50 um square, and 0.45 um square also ran at tt,
  ff, sf and fs. The same test passes for nfet_01v8 at 0.42 um square.

With the sleep devices this small, P5 and N5 carry every edge of the core in active mode (the keepers
have no gate drive while the virtual rails sit at the real ones), so the virtual rails bounce on clock
edges and CLK-to-Q grows. The penalty testbench measures this, and the release 2 loop sizes P5 and N5
for the active current.

Loop ranges
-----------

The generator ``cells/dff_ds_1/mistack_dff_ds_1.tcl`` takes the sleep widths from ``MISTACK_SIZES`` and
refuses a width outside its range. Each range is what the generator's single-finger geometry holds, and
``tests/layout.test`` draws the cell at the top of every range (clean between taps in Magic's full
rules) and refuses one grid step past the header's and the footer's range.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Range of W (um)
   * - p5
     - P5
     - 0.45 to 1.00
   * - keeper_n
     - N6, N7
     - 0.42 to 0.84
   * - keeper_p
     - P6, P7
     - 0.45 to 0.84
   * - n5
     - N5
     - 0.50 to 1.00
