Hosta mim: the kit's MIM model at the corner
.include mim_units.sp
.control
set num_threads=1
op
print @c.xmima.c1[capacitance] @c.xmimb.c1[capacitance] > mim.txt
.endc
.end
