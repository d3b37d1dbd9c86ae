# Codes found by a search that restarts from an operating point

The ac bench used to run its own six-step search in its .control section, one short transient a step, each starting from a fresh operating point at the trial code. At slow_hot it found code 51, where cal_sar in the wake bench found 48, and at fast_cold 7 against 8. The cutoff rows were then taken at a code that the logic never finds.

## Runs

Both runs are at slow_hot on the schematic netlists of commit 72f1d5f, outside CI. The first is a copy of the wake bench that saves the replica, comparator, ladder and bias nodes and stops at 1.56 us. The second is a copy of the old ac bench that runs the steps of trial codes 49, 51 and 56 alone and saves the same nodes. The threshold below is VTP - VTN at the end of reset, which is what cmp_front holds, and the replica voltage is taken at the strobe.

| Run | Trial code | Threshold held | Replica at strobe | Difference | Decision |
|---|---|---|---|---|---|
| cal_sar sequence | 50 | 250.03 mV | 251.23 mV | +1.20 mV | too much Gm |
| cal_sar sequence | 49 | 250.62 mV | 250.47 mV | -0.15 mV | too much Gm |
| from an operating point | 49 | 250.75 mV | 250.61 mV | -0.14 mV | too little Gm |
| from an operating point | 51 | 250.45 mV | 252.56 mV | +2.11 mV | too little Gm |
| from an operating point | 56 | 249.65 mV | 256.59 mV | +6.94 mV | too much Gm |

At the same trial code the two runs agree on the analog side. VBN and VBP differ by less than 0.2 mV, and the held threshold by 0.13 mV. The comparator does not agree. In the running sequence it trips below -0.15 mV, and from an operating point it trips above +2.1 mV. Near code 50 one code moves the replica by about 2.3 mV, so the difference of at least 2.3 mV in the trip point accounts for the three codes.

The cause is the comparator's memory. In the sequence, cmp_front's hold capacitors, its floating preamplifier gates and the StrongARM start each step with the charge that the previous comparison left. An operating point starts them from their DC equilibrium instead, which no step of a real search ever sees.

The runs also show the ladder taps kicked at the start of every reset, VTP by about +8 mV and VTN by about +11 mV, recovering within the step. The held threshold in the last four steps was 250.0 to 250.6 mV against 253.7 mV in the middle of a step. The same kick happens from an operating point, so it does not separate the two searches, but it is a systematic 1.3% of the threshold that the filter trim absorbs at each corner.

## Fix

The ac bench is now a command bench of two decks on the same sample (scripts/ac_bench.py). The first runs the wake sequence with cal_sar in d_cosim and stops just after DONE. The second runs AC and noise with the code that the first found. Both decks include the device under test first (benches/ac_dut.inc), so every mismatch draw lands on the same device, and both print the voltage of tail_dac's reference diode, which no code moves. The script fails unless the two agree within 0.1 mV.

Its calibration deck found code 48 at slow_hot, the wake bench's code. At typ, with the nominal run and two mismatch samples, the two decks read the same reference voltage to 0.01 mV in every run, and the nominal run gave code 22 and 38.62 MHz, as the old bench did.

The comparator's memory was a fault of cmp_front and the StrongARM, whose NAND latch favoured its last decision. The comparator bench now takes each trip point after a full step of either sign, as a running search sees it. On the cells of this run it reads a memory of 2.61 mV at slow_hot, and on the present cells 0.14 mV or less at every corner (Comparator memory, and Comparator systematic offset).
