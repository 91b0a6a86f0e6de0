# plain master-slave flip-flop, the reference for the retention flops

lay::cell_begin mistack_dff_1 20 $lay::generator_path
lay::implants
flop::core 0 lay::supply

flop::pin CLK input
flop::pin D input
flop::pin Q output
lay::supply_ports

lay::cell_end $outdir
