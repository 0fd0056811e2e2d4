# Static phase error

The row asks for a lock point within 50 ps of the set-point (the divider edge T_ref/64 = 312.5 ps after the
reference edge), before any trim, in the tdc bench's mismatch run and at every corner. The tdc bench
measures it as 312.5 ps minus the time that the TDC reports when the true time between ref and div at the
PFD's inputs is 312.5 ps, using B and G_full from the same run's calibration windows. All figures below are
from the tdc bench on schematics.

| Attempt | Design | tt | ss | ff |
|---|---|---|---|---|
| 1 | Switches on the ring stages' rails, driven from a window buffer loaded by about 100 fF, keeper-type phase buffers, static flops (about 950 transistors) | -104.2 ps | -197.5 ps | -78.4 ps |
| 2 | A slow branch that always runs and a separate fast branch whose switches sit on the rail side, a two-inverter window driver with the same path at both edges, TSPC flops (453 transistors) | -49.6 ps | -56.9 ps | -67.7 ps |
| 3 | The slow mode near B = 20 (slow mirrors at 0.65 of the bias diode), phase buffers that latch through a weak feedback inverter, static flops for counter bits 1 to 6, and a wire load on every net | +19.7 ps | +34.5 ps | +4.2 ps |

Both attempts read the window wider than it is. In attempt 1 the ring stayed fast 210 to 250 ps after the
window closed and sped up 150 to 300 ps after it opened. In attempt 2 about 20 ps comes from the PFD, whose
window is wider than the time between its inputs, and the rest from the ring's switching. The row is not
yet shown to be out of reach: a third attempt should balance the PFD's window against its input timing and
switch the fast branch with a stronger, lighter-loaded driver.

Attempt 3 meets the row at every corner, and the 10 mismatch samples at tt read -38.0 to +30.7 ps (the
last two sign-off runs gave the same figures). It did not make the changes that attempt 2 pointed to: the
window driver and the PFD are as in attempt 2. We have not separated how much each of its changes moved the
error. The bench reads B as the mean of three slow increments, so each figure carries about 20 ps of
uncertainty.
