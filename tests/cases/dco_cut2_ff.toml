# ff, the DCO's second cut: band, lock fine and fine step from the loop bench's DCO fit, TDC
# from the tdc bench before the cut, the gain code for kp g_p = 0.11, DCO noise
# from the dco_noise bench (all schematic)
corner = "ff"

[dco]
band = 16
fine = 459
fine_gain_hz = 240.7e3
divide = 16

[tdc]
slow_count = 21.0
fast_gain = 409.0

[filter]
kp_mantissa = 14
kp_shift = 6

[noise]
dco_dbc_hz = -73.23
offset_hz = 1e6
flicker_corner_hz = 927.0e3
