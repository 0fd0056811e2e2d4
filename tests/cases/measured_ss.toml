# Copied from the model bench's run folder (case.toml) of the clean-clone sign-off of commit b70c810.
# ss, written by benches/model.py from its run at this corner (schematic): the DCO fit
# of the lock band with mmd and div2 as load, the TDC calibration, the gain code of the first
# start from reset and the dco_noise bench at its lock codes
corner = "ss"

[dco]
band = 24
fine = 586

[dco.points]
24 = [[0, 728.8802], [256, 760.7290], [512, 791.3807], [768, 820.8965], [1023, 849.0653]]

[tdc]
slow_count = 17.1667
fast_gain = 258.8333

[filter]
kp_mantissa = 12
kp_shift = 8

[noise]
dco_dbc_hz = -108.941
offset_hz = 1e+06
flicker_corner_hz = 87571.2
points = [[10000, -33.445], [31622.8, -56.475], [100000, -78.122], [316228, -95.989], [1e+06, -108.941], [3.16228e+06, -119.751], [1e+07, -130.004]]
