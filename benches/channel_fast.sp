PIAZ whole channel with its logic, fast range
* One baseline phase runs through the sequencer, AZ falling 0.7 ns after a CLK40 edge, followed by
* a quiet window with no charge and a 10 ke- hit whose latch input peaks about 29 ns after the
* charge, at the CLK40 edge at 750 ns. The post script judges every window below from the written
* edges. The other baseline phases of the slow deck run in race.sp (the race bench) and
* channel_fast_edge.sp.
* The logic runs in Icarus through d_cosim (spice/piaz_pixel_icarus.spice).
* window quiet 0.32e-6 0.68e-6
* window hit 0.68e-6 1.05e-6
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/outputs.inc
.include spice/piaz_pixel_icarus.spice

.include benches/include/pin.inc
.param range=1
.param tpk=29n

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
* Step at most 0.1 ns: near the end of a large hit the STROBE low phase is under 1 ns, and the
* counter's gated clock is then about 0.5 ns wide
tran 0.1n 1050n
wrdata channel.dat v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
