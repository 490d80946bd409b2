"""Wolim receive lane: channel model, netlist generators, measurements and benches."""
