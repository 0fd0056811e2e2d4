# tt, band 22 as the loop bench's DCO fit measured it (schematic, before its loaded-divider scaling)
corner = "tt"

[dco]
band = 22
fine = 403

[dco.points]
22 = [[0, 726.822], [256, 777.237], [512, 814.58], [768, 843.362], [1023, 866.141]]

[tdc]
slow_count = 19.50
fast_gain = 334.5

[filter]
kp_mantissa = 15
kp_shift = 7
