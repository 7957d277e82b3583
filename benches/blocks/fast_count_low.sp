PIAZ counter, fast-range bursts with short STROBE low phases
* Runs from the project's root through signoff sim, which supplies the corner and the kit's cells:
* list it as a [[bench]] in a configuration that includes signoff/piaz.toml.
* piaz_tot alone counts a burst of 8 above decisions from a strobe train with period 3 ns, followed
* by one below decision. Each run sets the width of the low phase at half VDD and its lowest
* level; the count must be 8 after the burst. The step is 10 ps, so that the count is the
* circuit's and not the integration's.
.include benches/include/clock.inc
.include build/logic/piaz_tot.spice

.param strobes=8 period=3n edge=0.1n ton=30n
.param low=1n vmin=0
.param tend={ton+period-low+strobes*period}

* Supply and static inputs
vdd VDD 0 {vdd}
vss VSS 0 0
vrange range_s 0 {vdd}
rrange range_s RANGE 1k
vrst rst_s 0 pwl(0 0 10n 0 10.5n {vdd})
rrst rst_s RST_N 1k

* Strobe train, gated to the burst; the low phase is low wide at half VDD when vmin is 0
vtrain train 0 pulse({vdd} {vmin} {ton+period-low} {edge} {edge} {low-edge} {period})
vwindow window 0 pwl(0 0 {ton} 0 {ton+edge} 1 {tend} 1 {tend+edge} 0)
bstrobe strobe_s 0 v = v(train) * v(window)
rstrobe strobe_s STROBE 1k
cstrobe STROBE 0 6f

* Above decisions from the first strobe until the last one of the burst, which decides below
vdisc disc_s 0 pwl(0 0 {ton+0.8n} 0 {ton+0.8n+edge} {vdd} {ton+strobes*period+0.8n} {vdd} {ton+strobes*period+0.8n+edge} 0)
rdisc disc_s DISC 1k
cdisc DISC 0 5f
vbusy busy_s 0 pwl(0 0 {ton} 0 {ton+edge} {vdd} {tend} {vdd} {tend+edge} 0)
rbusy busy_s BUSY 1k

xtot CLK40 STROBE DISC BUSY RANGE RST_N HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 BUSY_CLR VDD VSS piaz_tot
chit HIT 0 5f
cbusyclr BUSY_CLR 0 3f

.csparam run_until={tend+5n}
.csparam read_time={tend+4n}
.csparam half_vdd={vdd/2}

.control
set num_threads=1
save v(strobe) v(xtot.count_5) v(xtot.count_4) v(xtot.count_3) v(xtot.count_2) v(xtot.count_1) v(xtot.count_0)
set until = "$&run_until"
set half = "$&half_vdd"
set read = "$&read_time"

* Sweep the width of a full-swing low phase, narrowest last; every wider one must count too
set narrowest = 0
set failed = 0
foreach width 1.0n 0.5n 0.3n 0.2n 0.15n 0.1n
  alterparam low = $width
  alterparam vmin = 0
  reset
  tran 10p $until
  meas tran bit5 find v(xtot.count_5) at=$read
  meas tran bit4 find v(xtot.count_4) at=$read
  meas tran bit3 find v(xtot.count_3) at=$read
  meas tran bit2 find v(xtot.count_2) at=$read
  meas tran bit1 find v(xtot.count_1) at=$read
  meas tran bit0 find v(xtot.count_0) at=$read
  let count = 32 * (bit5 gt $half) + 16 * (bit4 gt $half) + 8 * (bit3 gt $half)
  let count = count + 4 * (bit2 gt $half) + 2 * (bit1 gt $half) + (bit0 gt $half)
  echo "fast_count_low: low phase $width full swing counts $&count of 8"
  if count ne 8
    set failed = 1
  end
  if $failed = 0
    let width_ns = $width * 1e9
    set narrowest = "$&width_ns"
  end
end
echo "narrowest_low_ns = $narrowest"

* Check shallow dips of 0.6 ns, as seen near the end of a large hit
foreach bottom_mv 300 400 600
  let bottom = $bottom_mv / 1000
  alterparam low = 0.6n
  alterparam vmin = $&bottom
  reset
  tran 10p $until
  meas tran bit5 find v(xtot.count_5) at=$read
  meas tran bit4 find v(xtot.count_4) at=$read
  meas tran bit3 find v(xtot.count_3) at=$read
  meas tran bit2 find v(xtot.count_2) at=$read
  meas tran bit1 find v(xtot.count_1) at=$read
  meas tran bit0 find v(xtot.count_0) at=$read
  let count = 32 * (bit5 gt $half) + 16 * (bit4 gt $half) + 8 * (bit3 gt $half)
  let count = count + 4 * (bit2 gt $half) + 2 * (bit1 gt $half) + (bit0 gt $half)
  echo "fast_count_low: 0.6 ns low phase down to $bottom_mv mV counts $&count of 8"
  echo "count_dip_mv_$bottom_mv = $&count"
end
.endc
.end
