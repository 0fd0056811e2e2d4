# deliberate bad input: a separate integral gain, which one gain code replaced
[dco]
band = 22
fine = 400
fine_gain_hz = 143.2e3

[tdc]
slow_count = 19.50
fast_gain = 334.5

[filter]
kp_mantissa = 15
kp_shift = 7
ki_mantissa = 10
ki_shift = 1
