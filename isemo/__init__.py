"""ISEMO measurement and model code: figures that the benches compute beyond ngspice's own meas."""
