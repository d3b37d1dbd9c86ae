# VBN settling with stacked tails

With the stacked tails of the resized cell the wake bench calibrated to code 32 at typ, where a held-output Gm of 0.5 mS needs about code 17. The replica then held 281.5 mV at the strobe against a threshold of 253 mV, so the search had judged each trial code before its Gm was reached (`signoff sim signoff/majolica.toml wake --corner typ --samples 0`, schematic).

## Cause

A stacked tail unit has four times the gate area of a single unit, so nine cells put about 11 pF on VBN instead of about 3 pF. The tail_dac diode (six units, gm/ID 14) kept its current, and VBN settled four times slower. A scratch bench steps code 16 to 24 with nine held-output cells on the bias lines and reads VBN (`python3 build/cellwork/gen/vbnstep.py`, schematic):

| tail_dac | typ, 1% settling | slow_cold, 1% settling |
|---|---|---|
| former, six single units, I_u 0.5 uA | 42 ns | 48 ns |
| six stacked units, I_u 4/7 uA | 144 ns | not run |
| 24 stacked units, I_u 16/7 uA | 37 ns | 40 ns |
| 12 stacked units, I_u 8/7 uA | 74 ns | 84 ns |

A search step resets the replica for two periods and integrates the offset for a third, so the reference period starts about 94 ns after the code changes.

## Fix

The diode is now 12 stacked units and the DAC unit current doubles with it, so the mirror ratio per tail unit holds and VBN settles to 1% in 74 to 84 ns, before the reference period. The 24-unit diode settles in 40 ns but costs about 50 uA more at typ. With 12 units the wake bench calibrates to code 23 at typ, 6 at fast_cold and 45 at slow_cold.

## 15 + code law

The 7:7 reference mirror of the second cut lowers the diode current by 12.5% at the same code. The same scratch bench with the committed cgm_bias, tail_dac and gm_cell gives 90.0 ns for 1% at slow_cold (`python3 build/cell2work/gen/vbnstep.py final_sc cells/cgm_bias.sp cells/tail_dac.sp cells/gm_cell.sp slow_cold`, schematic), still before the reference period. typ was not run.
