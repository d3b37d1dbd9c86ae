* model replica and comparator of the logic bench
* The odd terms of the cell are left at zero, so the integrated voltage is exactly proportional
* to VIP-VIN and a characterisation at one input level scales to every other.
.model gm_fit gm_cell_model units0=15 g1_0=100e-6 g1_1=400e-6 g1_2=0 go1_1=2.5e-6 gcm_1=1e-3
+ cin_0=50f cout_0=58f vbit=0.6
.model cmp_fit comparator_model vos=0
.include $ROOT/model/replica.sp
