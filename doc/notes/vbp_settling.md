# VBP settling

VBP is the gate of the code-tracking loads of nine cells, about 24 pF of gate oxide with 2 um loads. Doubling the replica branch of tail_dac (28 tail units into 40 load fingers) left a code 0 to 63 step at 93 ns to 1% at typ, against 96 ns before, because the load gate area grew with the longer loads. During that time the CMFB loads carry the error. A faster line needs a buffered VBP or a smaller load gate area.

With IREF off and EN low, tail_dac and nine cells draw 0.43 uA at ff, 1.32 V and 85 C.
