* stand-in: a schematic netlist
