* stand-in header, offset beyond the coarse ramp
.param standin_offset=25m
.param standin_shift=0
