* Output loads of the whole channel
chit HIT 0 5f
cdisc DISC 0 5f
cstrobe STROBE 0 5f
ccount5 COUNT5 0 5f
ccount4 COUNT4 0 5f
ccount3 COUNT3 0 5f
ccount2 COUNT2 0 5f
ccount1 COUNT1 0 5f
ccount0 COUNT0 0 5f
