* PIAZ channel
.include spice/piaz_analog.spice
.include build/logic/piaz_seq.spice
.include build/logic/piaz_tot.spice

.subckt piaz_pixel IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS
xanalog IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
xseq CLK40 AZ AZ_IN AZ_LAT TH_EN STROBE_EN RST_N VDD VSS piaz_seq
xtot CLK40 STROBE DISC BUSY RANGE RST_N HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 BUSY_CLR VDD VSS piaz_tot

* Estimated wire loads until layout
cw_az_in AZ_IN VSS 3f
cw_az_lat AZ_LAT VSS 3f
cw_th_en TH_EN VSS 3f
cw_strobe_en STROBE_EN VSS 3f
cw_busy_clr BUSY_CLR VSS 3f
cw_rst_n RST_N VSS 4f

* Start the simulation in the baseline state
* The sequencer has no asynchronous reset, because AZ acts only through its
* synchronised edge, so its flops come out of the operating point in any
* state. This starts the channel in the state that the power-up procedure of
* the datasheet (Baseline phase) leaves, with the switches closed and the
* storage nodes at VCM.
.ic v(AZ_IN)={vdd} v(AZ_LAT)={vdd} v(TH_EN)=0 v(STROBE_EN)=0 v(RST_N)=0
.ends piaz_pixel
