* Input loads of piaz_tot, for benches that run the analog chain without its logic
* STROBE reaches five gate inputs of the counter, DISC and BUSY one flop each.
cstrobe_logic STROBE 0 10f
cdisc_logic DISC 0 2f
cbusy_logic BUSY 0 2f
