"""Characterisation of neguard's cells: ngspice benches, the Liberty and Verilog writers, gates 6 and 7."""
