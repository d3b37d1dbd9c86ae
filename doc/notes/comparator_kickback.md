# Comparator kickback and input attenuation

## PMOS StrongARM with bottom plates at VSS

The first cut used a PMOS pair whose gates sat on the floating plates of cmp_front, reset to VSS. When the tail switch closed, the tail rose by about 0.9 V and lifted both inputs by about 0.3 V in common mode. With the top plates still driven from the replica through transmission gates of unequal resistance (one passes 0.825 V, the other 0.575 V), the common-mode kick became a differential error of about 10 mV. Opening the replica side before the strobe brought the fixed offset to -3.4 mV at typ, -2.5 mV at slow_cold and -3.5 mV at fast_cold, from the unequal injection of those switches. With mismatch only 7 of 30 samples at typ flipped within +-10 mV.

## NMOS StrongARM with floating top plates

The pair was changed to NMOS (48u/2u, 0.56 mV pair sigma) with the comparator side of the hold capacitors reset to VCM and the replica switches open before the strobe. In reset the floating tail creeps up to about 0.76 V, so when the tail switch closes the pair forms its whole channel from the floating gates. With nothing but switch junctions behind the 4 pF hold capacitors, the gates followed the tail down to 0.29 V and the differential input was divided by about eight before the latch fired. The offset sigma was 4.4 mV (29 of 30 samples at typ), which is the pair mismatch multiplied by that factor.

## Top-plate capacitors load the replica

Adding 4 pF from each top plate to VSS holds the gates (common-mode kick 0.15 V, differential input kept at 0.76 of its value), but the top plates then share charge with C_R. The replica's 2.6 pF sees about 3.7 pF of differential load, so its held voltage is divided by about two at the comparator. The two divisions multiply the pair and latch mismatch, and the result was worse: sigma 5.1 mV over the 25 of 30 samples that flipped within +-10 mV, mean +1.6 mV. The fixed offset was +1.8 mV at typ, -2.7 mV at slow_cold and +1.8 mV at fast_cold.

The two requirements conflict in a passive front end. The capacitance behind the gates must be large against the pair's channel capacitance (about 1 pF at 96 um2), while the capacitance charged from C_R must be small against C_R. A pair sized from Pelgrom alone cannot meet 1 mV through this cmp_front. Candidates are a dynamic preamplifier ahead of the latch (integrating, no static current) with a small input pair whose offset is stored on the hold capacitors during reset, or a smaller pair held by a tail that is precharged near the reset common mode so that little channel charge is drawn at the strobe.

## Preamplifier ahead of the StrongARM

A continuous-time preamplifier was placed inside cmp_front, between the hold capacitors and the StrongARM, so that the hold capacitors drive a pair that is already biased. Its input capacitance then stays constant through the comparison, and it costs a fixed gain (the gates see about 0.7 of the replica's difference) instead of a signal loss at the strobe. The preamplifier runs only while SMP is high (p4), so it draws nothing in reset, after DONE or in power-down, and the gates are held at VCM for about 4 ns after it turns on, so that its channel charge comes from VCM through both gate switches alike.

A single stage (64u/2u pair, 15 kOhm rppd loads, gain 7.4, 97 uA while SMP is high) ahead of a 16u/1u StrongARM pair gave a sigma of 1.43 mV at typ (30 of 30 samples flipped). The StrongARM's own channel charge, drawn from the 15 kOhm outputs, cut the preamplifier's output difference to a quarter at the strobe, so the latch offset was divided by about 1.6 and not by 6.

A second resistively loaded stage (16u/1u pair, 10 kOhm loads, gain 3.5) refills that charge fast enough that the latch keeps about 60% of its input, and the StrongARM pair was reduced to 8u/0.5u with a weak tail switch. With minimum switches in cmp_front this gave a sigma of 0.84 mV (mean +0.27 mV), but slow_cold did not flip within +-10 mV. At 1.14 V and -40 C the minimum gate, tap and transfer switches left 6 mV of gate difference at the release, 3.5 mV of tap disturbance and 5.5 mV between the top plates and the replica at the strobe. Every switch in cmp_front was then sized like the replica's transmission gates (NMOS 8u/0.5u, PMOS 8u/0.3u).

The replica side of the hold capacitors now stays closed until SMP falls, so that no switch opens onto the top plates before the strobe. With the preamplifier in place the StrongARM's kick no longer reaches them. The result of the comparator bench is in the table, with the preamplifier drawing about 95 uA while SMP is high (about 19 uA averaged over the search). Every sample flipped within +-10 mV.

| Run | Offset |
|---|---|
| typ, 30 mismatch samples | sigma 0.85 mV, mean +1.26 mV |
| typ, no mismatch | +1.67 mV |
| slow_cold, no mismatch | +0.24 mV |
| fast_cold, no mismatch | +1.76 mV |
| slow_hot, no mismatch | +1.64 mV |

At typ the tap difference is 0.6 mV above its resting value when the taps are released, the gates are 1.4 mV apart just after their switches open, and the replica's held difference falls by 1.5 mV between the bench's reading at 124 ns and the strobe. The bench counts all of it as offset. The fixed part of about +1.7 mV was later traced to the transfer and tap switches, the preamplifier's turn-on while the gates were held and the SR latch, and is mended as described in the note "Comparator systematic offset". The preamplifier now turns on with the transfer, after the gates float.
