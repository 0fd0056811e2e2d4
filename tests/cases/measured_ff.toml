# Copied from the model bench's run folder (case.toml) of the clean-clone sign-off of commit b70c810.
# ff, written by benches/model.py from its run at this corner (schematic): the DCO fit
# of the lock band with mmd and div2 as load, the TDC calibration, the gain code of the first
# start from reset and the dco_noise bench at its lock codes
corner = "ff"

[dco]
band = 25
fine = 560

[dco.points]
25 = [[0, 720.2724], [256, 757.1265], [512, 793.3555], [768, 828.8676], [1023, 863.6286]]

[tdc]
slow_count = 20.8333
fast_gain = 421.6667

[filter]
kp_mantissa = 12
kp_shift = 7

[noise]
dco_dbc_hz = -107.250
offset_hz = 1e+06
flicker_corner_hz = 189028.9
points = [[10000, -24.529], [31622.8, -48.032], [100000, -71.090], [316228, -92.039], [1e+06, -107.250], [3.16228e+06, -118.264], [1e+07, -128.436]]
