# Mistack

Mistack is a SKY130 standard-cell library of retention flip-flops for always-on control logic
that is idle most of the time. Its flops keep their state in sleep at a small fraction of a
plain flop's leakage, using the forced-stack, sleepy-stack and dual-stack techniques. Every cell
is drawn by the project's own Magic generators, checked against its xschem schematic, and
compared with the PDK's own cells for area, delay and energy.

## Cells

| cell | function | state |
|---|---|---|
| mistack_tap_1 | nwell tie to VPWR and substrate tie to VGND | drawn |
| mistack_fill_1, mistack_fill_2 | rails and wells only | drawn |
| mistack_dff_1 | plain master-slave flip-flop, the reference for the retention flops | drawn, no Liberty yet |
| mistack_dff_ds_1 | dual-stack retention flip-flop | drawn, no Liberty yet |
| mistack_inv_1 | inverter | drawn, no Liberty yet |
| mistack_buf_2 | buffer | drawn, no Liberty yet |
| mistack_buf_4 | sleep-tree and clock-tree buffer | drawn, no Liberty yet |
| mistack_tiehi, mistack_tielo | constant 1 and 0 | drawn, no Liberty yet |
| mistack_isonand_1 | NAND of A and SLEEPB on the true rails, to isolate a sleeping flop's Q | drawn, no Liberty yet |

A sleeping retention flop holds Q at a reduced swing, so only another retention flop's D or the
isolation cell's A may read it. `block/check.tcl` enforces this on a block netlist.

The testbenches run on the extracted netlists at tt_025C_1v80 and ss_100C_1v60 and print the figures
that the locked specification rows judge. The sizing of the dual-stack flop and its derivation from the
thesis are in `doc/sizing.rst`.

The row is 4.08 um high (12 tracks of 0.34 um) on the site `mistack_site` (0.46 um wide). Row
cells are tapless, so a block places `mistack_tap_1` within 15 um of every cell along each well.
Every number of the template is in the rule table `tech/template.tcl`. What is planned and not
built yet is listed in `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `tech/template.tcl` | rule table of the row template |
| `layout/` | Magic Tcl library: cell frame, strips, gates, contacts, band wiring |
| `cells/<base>/` | per cell: xschem schematic and symbol, layout generator, behavioural Verilog |
| `flow/` | CDL, layout, site LEF and Verilog steps |
| `views/` | generated views, committed: CDL, .mag, LEF, Verilog |
| `block/` | the shift32 test block: netlist generator, OpenROAD flow, Magic GDS step, netlist check |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `bench/` | ngspice testbenches (retention, sleep leakage, active-mode penalty) and their post scripts |
| `doc/` | design review, sizing of the dual-stack flop |
| `tests/` | tcltest suite |

## Block

`block/shift32` is a 32-stage shift register of `mistack_dff_ds_1`, registered at its input by
`mistack_dff_1`, with a buf_4 tree for each of CLK, SLEEP and SLEEPB (SLEEPB made by an inv_1) and
its serial output isolated by `mistack_isonand_1`. Every row cell is instantiated by name. The clock
tree is written into the netlist because the cells have no Liberty yet. `block/flow.tcl` places and
routes it with OpenROAD on `mistack_site` with taps every 14 um, and `block/gds.tcl` writes its GDS
with Magic from the DEF and the cells' layouts.

## Commands

    make          # builds every view into build/ and extracts every cell with signoff extract
    make test     # runs the tcltest suite and signoff run signoff/mistack.toml
    make views    # copies the built views over the committed ones

`.ci/run` installs the Debian packages it uses, runs `make test` with an empty HOME and prints
`signoff/pending` at the end.

## Tools

The flow needs Magic 8.3, xschem 3.4, netgen, ngspice 45, KLayout, OpenROAD, OpenSTA, Yosys,
tclsh 8.6 with tcllib and tcltest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run signoff/mistack.toml`
is signed off. A run that ends `SIGNOFF OPEN` has failed items that all stand in
`signoff/pending`.
