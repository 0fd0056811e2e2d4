* MAYRO phase-frequency detector with window and sign

.subckt pfd ref div cal_fast cal_slow win sgn_raw vdd vss
Xup ref vdd rst_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_4
Xdn div vdd rst_b vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_4
Xreset up dn rst_b vdd vss pfd_reset
Xwindow up dn cal_fast cal_slow win vdd vss pfd_window

* sign buffer, and its twin on up so both flops see the same load
Xsign dn sgn_raw vdd vss pfd_buffer
Xsign_twin up up_spare vdd vss pfd_buffer
.ends pfd
