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

* The supply comes from the corner; a .param vdd here can override it
.include benches/include/pin.inc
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
* the preamplifier off. The noiseless 10 GOhm paths cut off below 300 Hz, under the band. They are
* opened (1e20 Ohm) for the transient, whose operating point has the switches closed.
rhold_a xdut.xdisc.xpreamp_a xdut.vcm 10g noisy=0
rhold_b xdut.xdisc.xpreamp_b xdut.vcm 10g noisy=0
rhold_p xdut.xdisc.latp xdut.vcm 10g noisy=0
rhold_n xdut.xdisc.latn xdut.vcm 10g noisy=0

* Probe the sampled nodes for their capacitance at the corner
iprobe_a 0 xdut.xdisc.xpreamp_a dc 0 ac 0
iprobe_b 0 xdut.xdisc.xpreamp_b dc 0 ac 0
iprobe_p 0 xdut.xdisc.latp dc 0 ac 0
iprobe_n 0 xdut.xdisc.latn dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(xdut.csa_out) v(xdut.xdisc.latp) v(xdut.xdisc.latn) v(xdut.xdisc.xpreamp_a) v(xdut.xdisc.xpreamp_b)

* Measure each range: signal of 1000 e- at the strobe, two noise spectra, the sampled capacitances
foreach mode 0 1
  alterparam range = $mode
  reset
  foreach hold rhold_a rhold_b rhold_p rhold_n
    alter $hold resistance = 1e20
  end
  tran 0.1n 720n
  meas tran supply_v avg v(vdd) from=0 to=720n
  let input_diff = v(xdut.xdisc.xpreamp_a) - v(xdut.xdisc.xpreamp_b)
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

  * Each noise analysis leaves its totals plot current, with the spectrum plot just before it
  foreach hold rhold_a rhold_b rhold_p rhold_n
    alter $hold resistance = 10g
  end
  noise v(xdut.xdisc.latp,xdut.xdisc.latn) iac dec 20 10k 1g
  setplot previous
  wrdata noise_latch_$mode onoise_spectrum
  noise v(xdut.csa_out) iac dec 20 10k 1g
  setplot previous
  wrdata noise_csa_$mode onoise_spectrum

  * Drive each sampled node alone with 1 A at 1 MHz, where it is a capacitance
  * Each ac run makes a plot of its own, so every value is kept as a string.
  alter iac acmag = 0
  alter iprobe_a acmag = 1
  ac lin 1 1meg 1meg
  let input_a = -1 / (2 * pi * 1e6 * imag(v(xdut.xdisc.xpreamp_a)))
  set input_a = "$&input_a"
  alter iprobe_a acmag = 0
  alter iprobe_b acmag = 1
  ac lin 1 1meg 1meg
  let input_b = -1 / (2 * pi * 1e6 * imag(v(xdut.xdisc.xpreamp_b)))
  set input_b = "$&input_b"
  alter iprobe_b acmag = 0
  alter iprobe_p acmag = 1
  ac lin 1 1meg 1meg
  let latch_p = -1 / (2 * pi * 1e6 * imag(v(xdut.xdisc.latp)))
  set latch_p = "$&latch_p"
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 1
  ac lin 1 1meg 1meg
  let latch_n = -1 / (2 * pi * 1e6 * imag(v(xdut.xdisc.latn)))
  set latch_n = "$&latch_n"
  alter iprobe_n acmag = 0
  echo "$input_a $input_b $latch_p $latch_n" > noise_caps_$mode
  echo range $mode: sampled capacitances $input_a $input_b $latch_p $latch_n F
end
.endc
.end
