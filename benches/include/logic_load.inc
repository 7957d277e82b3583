* Input loads of piaz_tot, for benches that run the analog chain without its logic
* STROBE reaches one gate input (the and2 that holds the clock low through the reset), DISC two
* gate inputs and BUSY one flop, from the Liberty file at tt.
cstrobe_logic STROBE 0 1.6f
cdisc_logic DISC 0 3.1f
cbusy_logic BUSY 0 2f
