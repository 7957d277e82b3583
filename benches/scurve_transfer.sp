PIAZ transfer from the sensor node to CSA_OUT and the latch input
* Slow range, at the operating point of benches/noise.sp (switches open, latch in reset, threshold
* off) and over the band of its .noise. The S-curve bench sizes its noise current from this.
.include header.spice
.include cells.spice
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice

.include benches/include/pin.inc
.param range=0
.param th_on=0

* Sensor without charge, and a test current at its node
xsensor IN piaz_sensor qe=0 ileak=0
iac xsensor.sensor 0 dc 0 ac 1

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

* Hold the floating nodes near VCM, as the noise bench does
rhold_a xdut.xdisc.xpreamp_a xdut.vcm 10g noisy=0
rhold_b xdut.xdisc.xpreamp_b xdut.vcm 10g noisy=0
rhold_p xdut.xdisc.latp xdut.vcm 10g noisy=0
rhold_n xdut.xdisc.latn xdut.vcm 10g noisy=0

.control
set num_threads=1
ac dec 20 10k 1g
let csa = mag(v(xdut.csa_out))
let latch = mag(v(xdut.xdisc.latp) - v(xdut.xdisc.latn))
wrdata scurve_transfer.dat csa latch
.endc
.end
