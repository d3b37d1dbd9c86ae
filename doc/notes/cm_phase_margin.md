# Common-mode phase margin

With 1.5 um CMFB loads and DDA diodes, the common-mode gate (CMG) carried about 0.75 pF, and its pole sat near 50 MHz while the loop crossed at up to 46 MHz. benches/cmfb.sp gave 53.9 degrees at typ and 44.2 degrees at slow_cold. Shortening the CMFB loads and diodes to 0.75 um with the same W/L cut the gate area by four, and the worst margin is now 69.5 degrees (fast_cold).
