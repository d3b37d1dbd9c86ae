# DAC range at slow_cold

With I_tail = I_u (24 + code) and a seven-unit tail diode, the ac bench calibrated to code 9 at fast_cold, 27 at typ, 61 at slow_hot and 63 at slow_cold, the last at the end of the range. The spread of Gm/C at code 32 is 1.86:1 over the corners (30.6 to 56.9 MHz uncalibrated), and at a Gm-to-current exponent of 0.65 that needs about 2.7:1 of current. The range of 87/24 left no room for mismatch at either end.

The offset is now 20 units and the tail diode has six units, so each DAC unit gives 7/6 of the former tail current and the range is 83/20 = 4.15:1. The ac bench then calibrates to code 8 at fast_cold, 23 at typ, 53 at slow_hot and 57 at slow_cold. The typical code is near the geometric centre of the range, as planned.
