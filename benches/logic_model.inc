* model replica and comparator of the logic bench
* The odd terms of the cell are left at zero, so the integrated voltage is exactly proportional
* to VIP-VIN and a characterisation at one input level scales to every other.
.model gm_fit gm_cell_model g1=500e-6 units0=15 gm_power=0.8 range_power=0.5 gout=5e-6 gcm=1e-3
+ cin=50f cout=58f vbit=0.6
.model cmp_fit comparator_model vos=0
.include $ROOT/model/replica.sp
