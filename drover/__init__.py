"""drover-rom: sine table, netlist writers and read measurements."""
