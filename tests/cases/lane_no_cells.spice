* a netlist that lacks every leaf cell
