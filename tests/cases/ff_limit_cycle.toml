# ff, the settling run that ended in a limit cycle (schematic loop bench). The band was not
# recorded, and fine walked between 443 and 446, so the DCO is a line through 444.5. That run's kp
# code is kept, and its integral gain now follows from it.
corner = "ff"

[dco]
band = 16
fine = 444
lock_fine = 444.5
fine_gain_hz = 199.3e3
divide = 16

[tdc]
slow_count = 20.83
fast_gain = 426.2

[filter]
kp_mantissa = 9
kp_shift = 7
