* stand-in header, offset +2.4 mV, crossed path 1.0 mV high
.param standin_offset=2.4m
.param standin_shift=1.0m
