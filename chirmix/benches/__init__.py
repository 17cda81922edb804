"""Benches: each builds ngspice jobs for a Block at a condition and measures the results.

What every bench idealises: the supply (ideal 1.0 V source), the RF source (ideal Norton current
sources with 50 ohm per side), the LO source (ideal sine, 50 ohm per side), the code and DAC pins
(ideal DC levels), and 0 V sense sources inserted into the block's copy of the netlist.
"""
