* stand-in header, offset -3.7 mV
.param standin_offset=-3.7m
.param standin_shift=0
