PIAZ whole channel with its logic, both ranges
* Each range runs three baseline phases through the sequencer, AZ falling 0.7 ns after a CLK40
* edge, 12.9 ns after one and 0.6 ns before one. Each phase is followed by a quiet window with no
* charge and a hit: 10 ke- after the first two phases in the slow range, 10 ke- and then 4 ke- in
* the fast range, whose burst is shorter than one CLK40 period. The hit of 3 ke- after the third
* phase is judged on its own.
* The latch input peaks about 60 ns after the charge in the slow range and 45 ns after it in the fast
* range. The post script checks the hit flag, the count and the quiet windows from the written edges.
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/outputs.inc
.include spice/piaz_pixel.spice

.param vdd=1.8
.param vth=0.13
.param range=0
.param tpk={60n-15n*range}
.param qsecond=10000

* Three baseline phases, asynchronous to CLK40
vaz az_s 0 pwl(0 {vdd} 300.7n {vdd} 301.2n 0 1050n 0 1050.5n {vdd} 1362.9n {vdd} 1363.4n 0
+ 2150n 0 2150.5n {vdd} 2449.4n {vdd} 2449.9n 0)
raz az_s AZ 1k

* Sensor: charge peaks at the latch input at the CLK40 edges at 750, 1800 and 2900 ns
xsensor IN piaz_sensor qe=10000 tq={750n-tpk} qe2={qsecond} tq2={1800n-tpk} qe3=3000 tq3={2900n-tpk} ileak=0

* Channel
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS piaz_pixel

.control
set num_threads=1
save v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

* Run the slow range, then the fast range with a shorter second hit
alterparam range = 0
alterparam qsecond = 10000
reset
tran 0.25n 3150n
wrdata channel_slow.dat v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
alterparam range = 1
alterparam qsecond = 4000
reset
tran 0.25n 3150n
wrdata channel_fast.dat v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
