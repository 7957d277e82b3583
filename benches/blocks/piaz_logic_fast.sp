piaz logic, fast range: a stale decision, three bursts counted and a lost decision cleared
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/piaz_seq.spice
.include ../../build/logic/piaz_tot.spice

* supply and static inputs
Vdd vdd 0 1.8
Vrange range 0 1.8

* CLK40 rises at 10 ns + k 25 ns; AZ falls 7 ns after a clock edge
Vclk clk_src 0 PULSE(0 1.8 10n 0.5n 0.5n 12n 25n)
Rclk clk_src clk 1k
Vaz az_src 0 PWL(0 0 20n 0 20.5n 1.8 317n 1.8 317.5n 0)
Raz az_src az 1k

* Oscillator stand-in: a 1.5 ns start strobe after each CLK40 edge while not busy, from the first
* edge after strobing is released (560 ns), and loop strobes every 4 ns (250 MHz) in burst A (710
* to 760 ns) and burst B (910 to 925 ns). Burst C (1010 to 1040 ns) strobes every 3 ns and is low
* for only 0.8 ns each time, as the loop is at the end of a long hit. After the start strobe at
* 1110 ns the loop is lost: busy stays set until 1300 ns.
Vstart start 0 PULSE(0 1.8 10.3n 0.2n 0.2n 1.3n 25n)
Vloop loop 0 PULSE(0 1.8 710.3n 0.2n 0.2n 1.6n 4n)
Vloopc loopc 0 PULSE(0 1.8 1010.3n 0.2n 0.2n 2.0n 3n)
Bstrobe strobe_src 0 V = v(strobe_en) > 0.9 && time > 540n ?
+ ((time > 709n && time < 761n) || (time > 909n && time < 925n) ? v(loop) :
+ (time > 1009n && time < 1041n ? v(loopc) :
+ ((time > 709n && time < 770n) || (time > 909n && time < 930n) || (time > 1009n && time < 1050n)
+ || (time > 1111n && time < 1305n) ? 0 : v(start)))) : 0
Rstrobe strobe_src strobe 1k

* DISC holds a stale above decision through the baseline phase until the first start strobe
* after the release, then is above for 12 strobes of burst A, 3 strobes of burst B, 9 strobes of
* burst C and the start strobe at 1110 ns
Vdisc disc_src 0 PWL(0 0 100n 0 100.4n 1.8 560.6n 1.8 561n 0 710.9n 0 711.1n 1.8 758.9n 1.8 759.1n 0
+ 910.9n 0 911.1n 1.8 922.9n 1.8 923.1n 0 1010.9n 0 1011.1n 1.8 1037.9n 1.8 1038.1n 0
+ 1110.9n 0 1111.1n 1.8 1310.9n 1.8 1311.1n 0)
Rdisc disc_src disc 1k
Vbusy busy_src 0 PWL(0 0 710.5n 0 710.7n 1.8 760.5n 1.8 760.7n 0
+ 910.5n 0 910.7n 1.8 924.5n 1.8 924.7n 0 1010.5n 0 1010.7n 1.8 1040.5n 1.8 1040.7n 0
+ 1110.5n 0 1110.7n 1.8 1300n 1.8 1300.2n 0)
Rbusy busy_src busy 1k

Xseq clk az az_in az_lat th_en strobe_en rst_n vdd 0 piaz_seq
Xtot clk strobe disc busy range rst_n hit count5 count4 count3 count2 count1 count0 busy_clr vdd 0 piaz_tot
Cload1 hit 0 5f
Cload2 busy_clr 0 5f

.control
set num_threads=1
save v(clk) v(strobe) v(disc) v(busy) v(hit) v(busy_clr)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 0.1n 1500n

* hit flag edges
meas tran t_hit_rise1 when v(hit)=0.9 rise=1
meas tran t_hit_fall1 when v(hit)=0.9 fall=1
meas tran t_hit_rise2 when v(hit)=0.9 rise=2
meas tran t_hit_fall2 when v(hit)=0.9 fall=2
meas tran t_hit_rise3 when v(hit)=0.9 rise=3
meas tran t_hit_fall3 when v(hit)=0.9 fall=3
echo hit_a_ns = $&t_hit_rise1 $&t_hit_fall1
echo hit_b_ns = $&t_hit_rise2 $&t_hit_fall2
echo hit_c_ns = $&t_hit_rise3 $&t_hit_fall3

* counts after each hit
let count_a = 0
let count_b = 0
let count_c = 0
let bit = 0
foreach node count0 count1 count2 count3 count4 count5
  meas tran level_a find v($node) at=900n
  meas tran level_b find v($node) at=1000n
  meas tran level_c find v($node) at=1100n
  let count_a = count_a + (level_a gt 0.9) * 2^bit
  let count_b = count_b + (level_b gt 0.9) * 2^bit
  let count_c = count_c + (level_c gt 0.9) * 2^bit
  let bit = bit + 1
end
echo count_fast_12 = $&count_a
echo count_fast_3 = $&count_b
echo count_fast_9_short_low = $&count_c

* watchdog on the lost decision
meas tran t_clear when v(busy_clr)=0.9 rise=1
meas tran t_clear_end when v(busy_clr)=0.9 fall=1
let clear_after_busy_ns = (t_clear - 1110.6n) * 1e9
let clear_width_ns = (t_clear_end - t_clear) * 1e9
echo busy_clr_after_busy_ns = $&clear_after_busy_ns
echo busy_clr_width_ns = $&clear_width_ns
meas tran busy_clr_early max v(busy_clr) from=540n to=1100n
echo busy_clr_before_loss = $&busy_clr_early

* no hit from the stale decision
meas tran hit_stale max v(hit) from=320n to=700n
echo hit_after_stale_decision = $&hit_stale
.endc
.end
