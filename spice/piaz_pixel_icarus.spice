* PIAZ channel with its logic in Icarus
* The synthesised netlists of piaz_seq and piaz_tot run in Icarus on the kit's Verilog models,
* with unit delays in the flops and latches and none in the gates. The logic draws no supply
* current here, so decks that judge power or the latch-to-counter timing use spice/piaz_pixel.spice.
.include spice/piaz_analog.spice

.subckt piaz_pixel IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS
xanalog IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

* Logic inputs, switching at half the supply
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aread [CLK40 AZ STROBE DISC BUSY RANGE] [clk40_d az_d strobe_d disc_d busy_d range_d] logic_in

* Logic
.model piaz_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/piaz_logic_icarus.vvp"]
alogic [clk40_d az_d strobe_d disc_d busy_d range_d]
+ [az_in_n_d az_lat_n_d th_en_d strobe_en_d busy_clr_d hit_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ piaz_logic

* Logic outputs, each through about the output resistance of a small kit cell
.model logic_out_n dac_bridge out_low={vdd} out_high=0 t_rise=50p t_fall=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
awrite_n [az_in_n_d az_lat_n_d] [az_in_s az_lat_s] logic_out_n
awrite [th_en_d strobe_en_d busy_clr_d hit_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [th_en_s strobe_en_s busy_clr_s hit_s count5_s count4_s count3_s count2_s count1_s count0_s] logic_out
raz_in az_in_s AZ_IN 2k
raz_lat az_lat_s AZ_LAT 2k
rth_en th_en_s TH_EN 2k
rstrobe_en strobe_en_s STROBE_EN 2k
rbusy_clr busy_clr_s BUSY_CLR 2k
rhit hit_s HIT 2k
rcount5 count5_s COUNT5 2k
rcount4 count4_s COUNT4 2k
rcount3 count3_s COUNT3 2k
rcount2 count2_s COUNT2 2k
rcount1 count1_s COUNT1 2k
rcount0 count0_s COUNT0 2k

* Input loads of the logic
.include benches/include/logic_load.inc

* Estimated wire loads until layout
cw_az_in AZ_IN VSS 3f
cw_az_lat AZ_LAT VSS 3f
cw_th_en TH_EN VSS 3f
cw_strobe_en STROBE_EN VSS 3f
cw_busy_clr BUSY_CLR VSS 3f
.ends piaz_pixel
