* top netlist of the flattener test
.include model_cells.sp
