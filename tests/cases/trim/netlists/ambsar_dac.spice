* stand-in: an extracted netlist
