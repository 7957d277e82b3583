piaz logic, slow range: sequence, idle supply power, a stale decision and two counted hits
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/piaz_seq.spice
.include ../../build/logic/piaz_tot.spice

* supply and static inputs
Vdd vdd 0 1.8
Vrange range 0 0
Vbusy busy 0 0

* CLK40 rises at 10 ns + k 25 ns; AZ falls 7 ns after a clock edge
Vclk clk_src 0 PULSE(0 1.8 10n 0.5n 0.5n 12n 25n)
Rclk clk_src clk 1k
Vaz az_src 0 PWL(0 0 20n 0 20.5n 1.8 317n 1.8 317.5n 0)
Raz az_src az 1k

* STROBE follows CLK40 while strobing is enabled, as the oscillator does in the slow range
Bstrobe strobe_src 0 V = v(strobe_en) > 0.9 ? v(clk_src) : 0
Rstrobe strobe_src strobe 1k

* DISC holds a stale above decision through the baseline phase until the first strobe after the
* release at 535 ns, then is above for 8 strobes (1710 to 1885 ns) and for 3 strobes (2010 to 2060 ns)
Vdisc disc_src 0 PWL(0 0 100n 0 100.4n 1.8 540.6n 1.8 541n 0
+ 1710.6n 0 1711n 1.8 1910.6n 1.8 1911n 0 2010.6n 0 2011n 1.8 2085.6n 1.8 2086n 0)
Rdisc disc_src disc 1k

Xseq clk az az_in az_lat th_en strobe_en rst_n vdd 0 piaz_seq
Xtot clk strobe disc busy range rst_n hit count5 count4 count3 count2 count1 count0 busy_clr vdd 0 piaz_tot
Cload1 az_in 0 5f
Cload2 az_lat 0 5f
Cload3 th_en 0 5f
Cload4 strobe_en 0 5f
Cload5 hit 0 5f

.control
set num_threads=1
save v(clk) v(az) v(az_in) v(az_lat) v(th_en) v(strobe_en) v(rst_n) v(strobe) v(disc) v(hit) v(busy_clr)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) i(vdd)
tran 0.5n 2200n

* sequence edges
meas tran t_az_fall when v(az)=0.9 fall=1
meas tran t_az_in when v(az_in)=0.9 fall=last
meas tran t_az_lat when v(az_lat)=0.9 fall=last
meas tran t_th_en when v(th_en)=0.9 rise=last
meas tran t_strobe_en when v(strobe_en)=0.9 rise=last
meas tran t_rst_n when v(rst_n)=0.9 rise=last
let az_in_ns = (t_az_in - t_az_fall) * 1e9
let cycles_az_lat = (t_az_lat - t_az_in) / 25n
let cycles_th_en = (t_th_en - t_az_lat) / 25n
let cycles_strobe_en = (t_strobe_en - t_th_en) / 25n
echo seq_az_in_after_az_ns = $&az_in_ns
echo seq_az_lat_cycles = $&cycles_az_lat
echo seq_th_en_cycles = $&cycles_th_en
echo seq_strobe_en_cycles = $&cycles_strobe_en

* idle supply power over 1 us after the release
meas tran idle_current avg i(vdd) from=600n to=1600n
let logic_uw = -idle_current * 1.8 * 1e6
echo logic_power_uw = $&logic_uw

* hit flag edges and counts
meas tran t_hit_rise1 when v(hit)=0.9 rise=1
meas tran t_hit_fall1 when v(hit)=0.9 fall=1
meas tran t_hit_rise2 when v(hit)=0.9 rise=2
meas tran t_hit_fall2 when v(hit)=0.9 fall=2
echo hit1_ns = $&t_hit_rise1 $&t_hit_fall1
echo hit2_ns = $&t_hit_rise2 $&t_hit_fall2
let count_first = 0
let count_second = 0
let bit = 0
foreach node count0 count1 count2 count3 count4 count5
  meas tran level1 find v($node) at=2000n
  meas tran level2 find v($node) at=2190n
  let count_first = count_first + (level1 gt 0.9) * 2^bit
  let count_second = count_second + (level2 gt 0.9) * 2^bit
  let bit = bit + 1
end
echo count_slow_8 = $&count_first
echo count_slow_3 = $&count_second
meas tran busy_clr_max max v(busy_clr) from=600n to=2200n
echo busy_clr_max = $&busy_clr_max

* no hit from the stale decision
meas tran hit_stale max v(hit) from=320n to=1700n
echo hit_after_stale_decision = $&hit_stale
.endc
.end
