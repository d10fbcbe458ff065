.subckt hold_timer START SLEEP SLEEP_ACK DONE CLK_REQ NBIAS VDD VSS
.ends hold_timer
