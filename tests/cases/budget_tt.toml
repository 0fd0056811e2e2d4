# tt with the jitter budget's DCO noise (no noise section): band, fine and fine step from an early loop bench
# settling run, schematic. The measured case of this tree is tests/cases/measured_tt.toml.
corner = "tt"

[dco]
band = 22
fine = 400
fine_gain_hz = 143.2e3
divide = 16

[tdc]
slow_count = 19.50
fast_gain = 334.5

[filter]
kp_mantissa = 15
kp_shift = 7
