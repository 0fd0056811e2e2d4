# deliberate bad input: a negative fine gain
[dco]
band = 22
fine = 400
fine_gain_hz = -143.2e3

[tdc]
slow_count = 19.50
fast_gain = 334.5

[filter]
kp_mantissa = 8
kp_shift = 8
ki_mantissa = 10
ki_shift = 1
