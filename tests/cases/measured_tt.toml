# Copied from the model bench's run folder (case.toml) of the clean-clone sign-off of commit b70c810.
# tt, written by benches/model.py from its run at this corner (schematic): the DCO fit
# of the lock band with mmd and div2 as load, the TDC calibration, the gain code of the first
# start from reset and the dco_noise bench at its lock codes
corner = "tt"

[dco]
band = 23
fine = 680

[dco.points]
23 = [[0, 710.9457], [256, 745.1276], [512, 778.5415], [768, 811.1905], [1023, 842.9833]]

[tdc]
slow_count = 20.3333
fast_gain = 332.1667

[filter]
kp_mantissa = 8
kp_shift = 8

[noise]
dco_dbc_hz = -108.478
offset_hz = 1e+06
flicker_corner_hz = 157104.8
points = [[10000, -27.856], [31622.8, -51.308], [100000, -74.048], [316228, -94.124], [1e+06, -108.478], [3.16228e+06, -119.419], [1e+07, -129.633]]
