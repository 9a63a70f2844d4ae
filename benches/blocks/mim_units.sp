* MIM units for the model's capacitor values
* One unit of each size that the cells use most (Ci1 and Cs1, the summer), read back with
* print @c.xmima.c1[capacitance] @c.xmimb.c1[capacitance] at the run's corner.
XMIMA mima 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XMIMB mimb 0 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
RMIMA mima 0 1
RMIMB mimb 0 1
