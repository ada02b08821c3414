* stand-in header, offset +2.4 mV
.param standin_offset=2.4m
.param standin_shift=0
