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
.param th_on=0

* Sensor with a 1000 e- hit, and an AC source for .noise
xsensor IN piaz_sensor qe=1000 tq={600n-tpk} ileak=0
iac IN 0 dc 0 ac 1

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

* Hold the floating nodes near VCM for the operating point of .noise
* With the switches open, junction leakage and ngspice's gmin would pull them towards VSS and turn
* the preamplifier off. The noiseless 10 GOhm paths cut off below 300 Hz, under the band, and their
* time constant of about 500 us is long against the 720 ns transient.
rhold_a xdut.xdisc.xpreamp.a xdut.vcm 10g noisy=0
rhold_b xdut.xdisc.xpreamp.b xdut.vcm 10g noisy=0
rhold_p xdut.xdisc.latp xdut.vcm 10g noisy=0
rhold_n xdut.xdisc.latn xdut.vcm 10g noisy=0

.control
set num_threads=1
save v(xdut.csa_out) v(xdut.xdisc.latp) v(xdut.xdisc.latn) v(xdut.xdisc.xpreamp.a) v(xdut.xdisc.xpreamp.b)

* Measure each range: signal of 1000 e- at the strobe, then the two noise spectra
foreach mode 0 1
  alterparam range = $mode
  reset
  tran 0.1n 720n
  let input_diff = v(xdut.xdisc.xpreamp.a) - v(xdut.xdisc.xpreamp.b)
  let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
  meas tran csa_base find v(xdut.csa_out) at=530n
  meas tran csa_peak max v(xdut.csa_out) from=540n to=700n
  meas tran input_base find input_diff at=530n
  meas tran input_peak max input_diff from=540n to=700n
  meas tran latch_base find latch_diff at=530n
  meas tran latch_peak max latch_diff from=540n to=700n
  let csa_per_e = (csa_peak - csa_base) / 1000
  let input_per_e = (input_peak - input_base) / 1000
  let latch_per_e = (latch_peak - latch_base) / 1000
  echo "$&csa_per_e $&input_per_e $&latch_per_e" > noise_signal_$mode

  * Each noise analysis makes a spectrum plot and then a plot of totals, four plots a range
  noise v(xdut.xdisc.latp,xdut.xdisc.latn) iac dec 20 10k 1g
  let plot = 4 * $mode + 1
  set plot = "$&plot"
  setplot noise$plot
  wrdata noise_latch_$mode onoise_spectrum
  noise v(xdut.csa_out) iac dec 20 10k 1g
  let plot = 4 * $mode + 3
  set plot = "$&plot"
  setplot noise$plot
  wrdata noise_csa_$mode onoise_spectrum
end
.endc
.end
