# rails and wells only

lay::cell_begin mistack_fill_1 1 $lay::generator_path
lay::implants
lay::supply_ports
lay::cell_end $outdir "CORE SPACER"
