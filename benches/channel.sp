PIAZ whole channel with its logic, slow range
* Three baseline phases run through the sequencer, AZ falling 0.7 ns after a CLK40 edge, 12.9 ns
* after one and 0.6 ns before one. Each phase is followed by a quiet window with no charge and a
* hit: 10 ke-, 10 ke- and 3 ke-. The latch input peaks about 60 ns after the charge, at the CLK40
* edges at 750, 1800 and 2900 ns. The post script judges every window below from the written edges.
* The logic runs in Icarus through d_cosim (spice/piaz_pixel_icarus.spice).
* window quiet 0.32e-6 0.68e-6
* window hit 0.68e-6 1.05e-6
* window quiet 1.37e-6 1.73e-6
* window hit 1.73e-6 2.15e-6
* window quiet 2.46e-6 2.83e-6
* window hit 2.83e-6 3.15e-6
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/outputs.inc
.include spice/piaz_pixel_icarus.spice

.include benches/include/pin.inc
.param range=0
.param tpk=60n

* Three baseline phases, asynchronous to CLK40
vaz az_s 0 pwl(0 {vdd} 300.7n {vdd} 301.2n 0 1050n 0 1050.5n {vdd} 1362.9n {vdd} 1363.4n 0
+ 2150n 0 2150.5n {vdd} 2449.4n {vdd} 2449.9n 0)
raz az_s AZ 1k

* Sensor
xsensor IN piaz_sensor qe=10000 tq={750n-tpk} qe2=10000 tq2={1800n-tpk} qe3=3000 tq3={2900n-tpk} ileak=0

* Channel
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS piaz_pixel

.control
set num_threads=1
save v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 0.25n 3150n
wrdata channel.dat v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
