# Replica reset pulled the VCM tap

The replica's reset tied both cell outputs to VCM. With its outputs held there, the cell's CMFB sees no error, and the common-mode current that it needs an error to cancel flows into the ladder's VCM tap instead. The tap then moves every other tap with it.

## Runs

Both runs are the startup bench at typ on the schematic netlists, outside CI, after the bench gained two copies at code 0 (`signoff sim` of benches/startup.sp with copies at code 32 and code 0, started from VDD and from VSS).

| Replica reset of the cell outputs | VCM settles to, code 32 | VCM settles to, code 0 | t_start_us |
|---|---|---|---|
| both outputs to VCM | 0.7021 V | 0.7155 V | 0.416 (VCM of the code 0 copy from VSS) |
| a short across the outputs | 0.6996 V | 0.6996 V | 0.336 |

At code 0 the cell's code-tracking loads and its tails differ most, so the current was largest there. It raised VCM by 15.5 mV and slowed its settling past the 0.4 us of the startup row. The same current flowed in every reset of a search, which shows as a kick of the taps at the start of each step in doc/notes/search_from_operating_point.md.

## Fix

During reset the cell outputs are now shorted to each other on the dummy load, and their common mode is left to the cell's own CMFB. The cell's differential offset current still flows in the short and never in C_R. C_R itself is still reset to VCM, which draws only the charge of its plates.

## Start-up with the resized cell

With the 6 um by 0.6 um outer units, the stacked tails and the narrowed VBC bottom diode of tail_dac, the startup bench of a `.ci/run` run read 0.440 us (typ), 0.644 us (slow_hot), 0.481 us (slow_cold) and 0.425 us (fast_cold) against 0.4 us. The slowest node is VBC of the code 0 copy started from VDD at three corners, and the replica cell's output common mode of that copy at slow_hot. The row is open in signoff/pending. A stronger VBC pull-down at enable, or a VBC precharge in power-down, is the next thing to try. The row is now met, as described in the note Start-up at code 32.
