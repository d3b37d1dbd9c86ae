# Comparator systematic offset

cmp_front stores the threshold on its hold capacitors in three steps when SMP rises. The preamplifier gates are released from VCM first, so the charge on each gate is fixed while its top plate is still on VTP or VTN. The taps then open, and the replica outputs are switched onto the top plates. The preamplifier turns on together with that transfer, and the StrongARM strobes in the second half of the period. Every switch that moves charge onto a top plate has a dummy beside it, and the StrongARM drives its SR latch through a pair of inverters.

## Failure

Without mismatch the first cut read a fixed offset of +1.67 mV at typ and 4.6 mV at ff, 1.14 V, 85 C with fast passives, against 1 mV. Against the 250 mV threshold this is up to 1.8% of Gm, and the replica's offset period does not cancel it, because it lies in the comparator. Four asymmetries added up to it. They were found by running the comparator bench at one trial level and reading the replica, tap, top-plate, gate and preamplifier differences through the comparison period (schematic netlists, typ).

- **Transfer gates.** The NMOS of a transmission gate holds less channel charge and its PMOS more as the passed voltage rises, so the gate at 0.825 V and the one at 0.575 V keep different charge when they close. With only C_R and the top plates to supply it, the held difference fell by about 2.3 mV at typ.
- **Tap switches.** They open after the gates float, and each leaves part of its channel charge on its top plate. That charge is later shared with C_R and was not common mode either. It raised the held difference by about 1.0 mV at typ.
- **Preamplifier turn-on.** The preamplifier turned on at SMP while the gates were still held at VCM, so its channel charge came from VCM and, through the hold capacitors, from the taps. The ladder sagged by 5.5 mV at VTP and 6.4 mV at VTN and recovers over tens of nanoseconds, so VTP - VTN was still 0.9 mV above its resting value when the gates were released.
- **SR latch.** The NAND latch loaded O1 and O2 by gate capacitances that depend on its held state, so the StrongARM favoured its previous decision by about 0.6 mV at the replica.

The bench's replica stand-in was ruled out. Its hold switch raises the held difference by 1.35 mV at typ when it opens, 15 ns before the bench reads it, so that step is not counted as offset.

## Fix

Each transfer gate has a full-size dummy transmission gate on its top plate, driven in antiphase, which releases the same charge at the same voltage. Each tap switch has a half-size dummy. The preamplifier is enabled with the transfer, after the gates float, so its channel charge comes from both gates alike (a common-mode fall of about 70 mV at the gates and 60 mV at the replica outputs, typ). The 4 ns RC delay that held the gates while the preamplifier drew that charge was removed, because it only delayed the transfer and left the first stage unsettled at the strobe. The SR latch is now a NOR latch behind two inverters, so O1 and O2 see equal loads in either state.

Each change was simulated on copies of the two cells with `signoff sim CONFIG comparator --corner typ --samples 0`, in the order of the table (schematic).

| Cells | Offset at typ |
|---|---|
| first cut | +1.67 mV |
| inverters and NOR latch | +1.06 mV |
| and full-size transfer dummies | -1.82 mV |
| and half-size tap dummies | -0.69 mV |
| and the preamplifier enabled with the transfer | +0.47 mV |
| and no gate hold delay | +0.08 mV |

## Results

The comparator bench first ran every trial from an operating point. It now runs each trial after one full comparison step 30 mV above or below the threshold, as described in the note "Comparator memory between search steps", and prints the mean of the two trip points as offset_mv and the larger of their magnitudes as offset_abs_mv. The middle column below comes from the earlier bench, run with the locked corners and the crossings of the note "Corner crossings" as `signoff sim CONFIG comparator --corner CORNERS --samples 0 -j 2`. The right column comes from the present bench (typ) or from the same two-step bench with a 0.1 ns print step (the other five), run the same way. All figures are from the schematic netlists without mismatch, and the four crossings of the passives alone were not rerun.

| Corner | Process, VDD, temperature, passives | From an operating point | After a step, larger trip point |
|---|---|---|---|
| typ | tt, 1.2 V, 27 C | +0.081 mV | 0.254 mV |
| slow_hot | ss, 1.14 V, 85 C, wcs | +0.424 mV | 0.066 mV |
| slow_cold | ss, 1.14 V, -40 C, wcs | +0.260 mV | 0.152 mV |
| fast_cold | ff, 1.32 V, -40 C, bcs | -0.230 mV | 0.426 mV |
| fast_hot_low | ff, 1.14 V, 85 C, bcs | +0.097 mV | 0.237 mV |
| fast_hot_high | ff, 1.32 V, 85 C, bcs | -0.117 mV | 0.431 mV |
| slow_cold_bcs | ss, 1.14 V, -40 C, bcs | +0.230 mV | not run |
| fast_cold_wcs | ff, 1.32 V, -40 C, wcs | -0.111 mV | not run |
| typ_wcs | tt, 1.2 V, 27 C, wcs | +0.133 mV | not run |
| typ_bcs | tt, 1.2 V, 27 C, bcs | +0.017 mV | not run |

After a step the mean of the two trip points lies 0.19 to 0.43 mV below the offset from an operating point at every corner, because the ladder taps are still recovering from the previous step's kick when the threshold is sampled.

## Mismatch, decision time and kickback

`signoff sim signoff/majolica.toml comparator --corner typ --samples 30 -j 2` gave a sigma of 0.81 mV over the 30 fixed-seed samples with the earlier bench, with a mean of +0.06 mV and every sample flipping within +-10 mV (schematic, typ). With the two-step bench the same command gives a sigma of 0.807 mV and a mean of -0.23 mV, every sample brackets both trip points within +-5 mV, and the memory of the samples lies between 0.059 and 0.079 mV. The whole command took 39 minutes on two cores.

The decision time was read at slow_cold from single runs of the bench at the last two trial levels of the search, 0.02 mV apart at the replica on either side of the trip. O1 and O2 part by half the supply 1.52 ns and 1.49 ns after the strobe edge, against the 15.6 ns half period (schematic).

When SMP falls, the top plates return to the taps and disturb VTP - VTN by up to 2.8 mV at typ with the replica at balance. The difference decays to 0.23 mV by the next threshold sample, four periods later, against 0.21 mV with the first-cut cells (schematic, bench extended by one falling SMP edge).

The preamplifier is still enabled only while SMP is high, and the added devices are dummies with drain and source joined and two kit inverters, with NOR cells in place of the NAND cells, so no static path was added. `signoff sim signoff/majolica.toml powerdown --corner fast_cold --at temp=85 --samples 0` reads 1.24 uA with these cells, against the 1.26 uA of the last full run (schematic, with the other blocks as they stood in the working tree at the time).

`signoff sim signoff/majolica.toml wake --corner typ --samples 0` calibrates to code 23 with a gain of -2.68 dB at 40 MHz and 3.09 mA of active current. The same run with the first-cut comparator cells and the other blocks unchanged gives code 24, -2.57 dB and 3.16 mA (schematic, with the other blocks as they stood in the working tree at the time, which is why both draw more than the 2.76 mA of the last full run).
