# poly.7 in the form of the kit's sky130A.lydrc, whose front-end group is switched off as shipped;
# flat, so that every marker is in the top cell's coordinates
source($input, $top)
report("diffusion past a gate", $report)

diff = polygons(65, 20)
poly = polygons(66, 20)
gate = diff & poly
diff.enclosing(gate, 0.25, projection).polygons.without_area(0).output("poly.7", "poly.7 : min. source/drain length : 0.25um")

log("diff extension: finished")
