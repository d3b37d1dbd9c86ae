# Calibrated cutoff 25% high

The first whole-circuit runs at typ calibrated to code 51 and gave a cutoff of 49.6 MHz (ac bench) against 40 MHz. A replica transient at code 22 (0.502 mS) integrated the 42 mV reference to 209 mV in one period, which is an integrating capacitance of 3.15 pF where the plan has 2.6 pF. The extra came from the 0.5 pF common-mode capacitors a side (0.25 pF differential), the cell's own 49 fF output capacitance, about 70 fF of switch junctions and the replica's droop at a DC gain of about 37 dB. The filter capacitors had been drawn at the plan's node values with only a guess for the parasitics.

C_R is now drawn at 2.23 pF so that the replica integrates on 2.6 pF with its parasitics, and scripts/filter_caps.py sizes every filter node from the cell's measured input (45 fF) and output (49 fF) capacitance, predistorts Q for a node gain of 32, and applies one trim factor. The trim was set from the ac bench's calibrated cutoffs at the four corners (40.5 to 43.3 MHz at the earlier trim), which after the change read 38.6 to 41.4 MHz.
