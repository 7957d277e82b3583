PIAZ whole channel, one baseline phase and one 10 ke- hit
* The short run behind make: the sequencer runs one baseline phase, then a 10 ke- charge peaks at
* the latch input at the CLK40 edge at 750 ns, and the run goes on until HIT has fallen. Set range
* to 0 (slow) or 1 (fast). The logic runs in Icarus through d_cosim (spice/piaz_pixel_icarus.spice).
* window quiet 0.32e-6 0.68e-6
* window hit 0.68e-6 1.05e-6
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/outputs.inc
.include spice/piaz_pixel_icarus.spice

.include benches/include/pin.inc
.param range=0
.param tpk={60n-31n*range}

* Baseline phase, asynchronous to CLK40
vaz az_s 0 pwl(0 {vdd} 300.7n {vdd} 301.2n 0)
raz az_s AZ 1k

* Sensor
xsensor IN piaz_sensor qe=10000 tq={750n-tpk} ileak=0

* Channel
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS piaz_pixel

.control
set num_threads=1
save v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
* Reload once, so that a parameter set from the command line (range) takes effect
reset
* Step at most 0.1 ns, which the fast range's short STROBE low phases need
tran 0.1n 1150n
wrdata channel.dat v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
