# deliberate bad input: no [filter] table
[dco]
band = 22
fine = 400
fine_gain_hz = 143.2e3

[tdc]
slow_count = 19.50
fast_gain = 334.5
