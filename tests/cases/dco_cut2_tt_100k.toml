# tt as dco_cut2_tt.toml, but for a fine step of 100 kHz a code and gains coded for it
corner = "tt"

[dco]
band = 21
fine = 485
fine_gain_hz = 100e3
divide = 16

[tdc]
slow_count = 19.7
fast_gain = 326.3

[filter]
kp_mantissa = 11
kp_shift = 8

[noise]
dco_dbc_hz = -78.65
offset_hz = 1e6
flicker_corner_hz = 649.3e3
