# Replica common-mode capacitance

The replica's outputs need capacitance to VSS so that the cell's common-mode loop has the same dominant pole as a filter node. Placed at the cell side, those capacitors change sides when the outputs uncross after the offset period, and their charge cancels 2Cp/(C_R+Cp) of the stored offset (18% for 0.5 pF a side, a 3.8% cutoff error for 9 mV of offset). Placed at the C_R side alone, the cell outputs see only their own parasitics whenever both crossing switches are open, and a two-pole loop falls from 55 to 27 degrees of margin.

The replica therefore keeps 0.5 pF a side on the C_R nodes, which never change sides, and switches the cell outputs onto a dummy load of two equal 0.5 pF capacitors whenever neither OFS nor INT is high (reset, comparison and after DONE). A kit NOR2 derives that select from OFS and INT. During reset the cell outputs are also held at VCM on the dummy side, so the cell's offset current never reaches C_R.

The margin of the loop with the dummy load has not been simulated yet; the cmfb bench is to cover it.
