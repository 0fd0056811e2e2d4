* Time-step control of every run that holds the TDC front end
* The default truncation tolerance let the fast ring run about 5% slow at a 40 ps maximum step
* against a 10 ps one. trtol=1 resolves the ring's edges at any maximum step, so the maximum
* step only bounds the steps between them.
.option method=trap trtol=1
.param front_end_max_step=100p
.csparam front_end_max_step={front_end_max_step}
