* PIAZ discriminator core
.include ../build/xschem/piaz_preamp.spice
.include ../build/xschem/piaz_latch.spice
.include ../build/xschem/piaz_osc.spice

.subckt piaz_disc CSA_OUT VTH VCM IPRE IOSC AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR CLK40 RANGE DISC STROBE BUSY VDD VSS
xpreamp CSA_OUT VTH VCM IPRE AZ_IN AZ_LAT TH_EN RANGE LATP LATN VDD VSS piaz_preamp
xlatch LATP LATN STROBE DISC DEC VDD VSS piaz_latch
xosc CLK40 STROBE_EN BUSY_CLR RANGE DISC DEC IOSC STROBE BUSY VDD VSS piaz_osc
.ends piaz_disc
