PIAZ noise estimate, 100 fF sensor
* ngspice has no periodic noise analysis, so the figure is an estimate: .noise to the latch input
* with the switches open, plus the kT/C noise that auto-zero samples and the CSA noise that CAC
* stores when the input switches open. The threshold is left off, so that the preamplifier sits at
* its balanced point, where the latch decides. A transient with 1000 e- gives the signal at the strobe.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice

.param vdd=1.8
.param vth=0.13
.param range=0
.param tpk=60n
.param azlat_on=1
.param th_on=0

* Sensor with a 1000 e- hit, and an AC source for .noise
xsensor IN piaz_sensor qe=1000 tq={600n-tpk} ileak=0
iac IN 0 dc 0 ac 1

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

.control
set num_threads=1
save v(xdut.csa_out) v(xdut.xdisc.latp) v(xdut.xdisc.latn) v(xdut.xdisc.xpreamp.a) v(xdut.xdisc.xpreamp.b)

* Measure each range: signal of 1000 e- at the strobe, then the two noise spectra
foreach mode 0 1
  alterparam range = $mode
  reset
  tran 0.1n 640n
  meas tran csa_base find v(xdut.csa_out) at=530n
  meas tran csa_peak find v(xdut.csa_out) at=600n
  meas tran input_base find v(xdut.xdisc.xpreamp.a,xdut.xdisc.xpreamp.b) at=530n
  meas tran input_peak find v(xdut.xdisc.xpreamp.a,xdut.xdisc.xpreamp.b) at=600n
  meas tran latch_base find v(xdut.xdisc.latp,xdut.xdisc.latn) at=530n
  meas tran latch_peak find v(xdut.xdisc.latp,xdut.xdisc.latn) at=600n
  let csa_per_e = (csa_peak - csa_base) / 1000
  let input_per_e = (input_peak - input_base) / 1000
  let latch_per_e = (latch_peak - latch_base) / 1000
  echo "$&csa_per_e $&input_per_e $&latch_per_e" > noise_signal_$mode
  noise v(xdut.xdisc.latp,xdut.xdisc.latn) iac dec 20 10k 1g
  wrdata noise_latch_$mode onoise_spectrum
  noise v(xdut.csa_out) iac dec 20 10k 1g
  wrdata noise_csa_$mode onoise_spectrum
end
.endc
.end
