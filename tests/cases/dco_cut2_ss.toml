# ss, the DCO's second cut: band, lock fine and fine step from the loop bench's DCO fit, TDC
# from the tdc bench before the cut, the gain code for kp g_p = 0.11, DCO noise
# from the dco_noise bench (all schematic)
corner = "ss"

[dco]
band = 26
fine = 280
fine_gain_hz = 127.8e3
divide = 16

[tdc]
slow_count = 17.3
fast_gain = 256.7

[filter]
kp_mantissa = 11
kp_shift = 8

[noise]
dco_dbc_hz = -81.89
offset_hz = 1e6
flicker_corner_hz = 433.3e3
