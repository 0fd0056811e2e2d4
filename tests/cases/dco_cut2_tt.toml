# tt, the DCO's second cut: band, lock fine and fine step from the loop bench's DCO fit, TDC
# from the tdc bench before the cut, the gain code for kp g_p = 0.11, DCO noise
# from the dco_noise bench (all schematic)
corner = "tt"

[dco]
band = 21
fine = 485
fine_gain_hz = 139.8e3
divide = 16

[tdc]
slow_count = 19.7
fast_gain = 326.3

[filter]
kp_mantissa = 15
kp_shift = 7

[noise]
dco_dbc_hz = -78.65
offset_hz = 1e6
flicker_corner_hz = 649.3e3
