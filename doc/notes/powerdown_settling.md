# Power-down current needs a microsecond to settle

After EN falls, the IP's current does not drop to leakage at once. With the ladder foot open, every ladder tap and the cmp_front threshold capacitors recharge towards VREF through the rppd string, and the last of that charge arrives about 1 us after EN falls. At typ and 27 C the VDD plus VREF current averaged 5.4 uA from 0.2 to 0.4 us after EN fell, 0.6 uA from 0.4 to 0.9 us, and 0.03 to 0.04 uA after that. A window taken in the first microsecond would read the recharge as idle current, so benches/powerdown.sp runs to 3.5 us after EN falls, averages over the last two 0.5 us windows, and prints idd_ua only when the two agree within 5% plus 1 nA.
