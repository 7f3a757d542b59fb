* CDL Netlist with no subcircuit
