"""pex: RC extraction with Magic, and gate 4 (ngspice at typ and slow against the Verilog model)."""
