# Zero-current state of the tail_dac replicas

The first tail_dac fed the VBC stack from a PMOS on VBP while the VBP replica used a cascode on VBC. At slow_cold the operating point failed gmin and source stepping and settled with VBC low, the VBP replica off and VBP near VDD, which turned the VBC source off in turn. The VBC stack is now fed from VPR, the reference mirror, so neither line depends on the other for its current and the state no longer exists.
