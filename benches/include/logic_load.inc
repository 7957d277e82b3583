* Input loads of piaz_tot, for benches that run the analog chain without its logic
* STROBE reaches the clock gate's input, DISC two gate inputs and BUSY one flop.
cstrobe_logic STROBE 0 2.4f
cdisc_logic DISC 0 4.4f
cbusy_logic BUSY 0 2f
