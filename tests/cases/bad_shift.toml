# deliberate bad input: a kp shift past the register's four bits
[dco]
band = 22
fine = 400
fine_gain_hz = 143.2e3

[tdc]
slow_count = 19.50
fast_gain = 334.5

[filter]
kp_mantissa = 15
kp_shift = 16
