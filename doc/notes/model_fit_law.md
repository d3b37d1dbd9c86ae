# Law of the cell model against code

The model cell must follow the extracted gm_cell's differential output current over +-300 mV within 1%
of each run's full scale (model_fit), at every code that the calibration can land on. The transfer is an
odd polynomial to seventh order, and its coefficients must follow the code through one law.

## Failure

The first law scaled the transfer by the tail current: Gm as a power of (u0 + code) and the input range
as another power, with one shape for every code. Fitted by least squares to runs at codes 0 to 63 at typ
(benches/model_cell.sp, extracted gm_cell), it left 2.83% at code 0 and 0.98% at code 7. A separate
power law for each coefficient left 2.99% at code 0, and a log-quadratic law 2.03%. The fault is the
cell's shape, not its Gm: with a free Gm and a free range at every code and one shape for all, code 0
still missed by 2.31%. At the lowest codes the outer pairs leave strong inversion and the triplet's
transfer changes form, so no single shape scales onto it.

## Fix

The codes were first limited to 4 to 59, the range of the calibrated_code row, since a search that ends
inside it only tries codes inside it (and 60 once, next to 59). Each coefficient is now a quadratic in
the tail current (15 + code) / 47, with the 15 fixed units that tail_dac has. Fitted by least squares
this left 0.63% at typ, but 1.35% at slow_cold and 1.13% at fast_cold. At slow_cold the cell compresses
to 42% of its linear current at 300 mV, and even a separate seventh-order fit at each code left 1.1% at
codes 4 to 8. Since the row bounds the largest error, the fit is now minimax (a linear program over every
point of every run, each in its own full scale). It leaves 0.40% at typ, 0.30% at slow_hot, 0.99% at
slow_cold and 0.86% at fast_cold (`signoff sim signoff/majolica.toml model --corner
typ,slow_hot,slow_cold,fast_cold --samples 0`, extracted gm_cell). The margin at slow_cold is small and
comes from the polynomial's order, which the specification fixes at seven.

The planted fault tests/faults/dac_bit3_weight.patch gives bit 3 of tail_dac four units instead of eight.
The law cannot follow it, and the fit error rose to 8.8% at typ in a patched copy of the cell deck.
Since tail_dac is drawn from its netlist, its drawing script refuses the patched netlist first (bit 3
then has four units, as bit 2 has), so the configuration's fault entry now runs `make
build/gds/tail_dac.gds` on the patched copy and expects that refusal; the model bench no longer runs
under the fault, which also takes the model bench's five corners out of every CI run.

Once the cascodes were widened, the minimax fit read 1.004% at slow_cold, and a free seventh-order fit at
each code left 0.99% there. The transfer's polynomial now ends at a knee chosen from 0.20 to 0.30 V and
runs on along its tangent to the sweep's end, which gave 0.61% at slow_cold (knee 0.23 V). With the
points up to 100 mV held within 1% of their own current, so that g1 follows the cell's slope, the fit
reads 0.28% to 0.84% over the five corners (Model against transistors, Fixes).
