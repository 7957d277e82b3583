PIAZ noise estimate, 100 fF sensor
* ngspice has no periodic noise analysis, so the figure is an estimate: the .noise spectrum at the
* latch input with the switches open, counted once as it stands at the decision and once as the
* sample that Caz froze when AZ_LAT opened, plus the kT/C of that sample. The threshold is left off,
* so that the preamplifier sits at its balanced point, where the latch decides. A transient with
* 1000 e- gives the signal at the strobes.
* The CSA noise that CAC stores and the input kT/C sit on the preamp inputs from the moment AZ_IN
* opens. The preamplifier has not settled when AZ_LAT opens 100 ns later, so Caz cancels only part
* of them. A second transient, stopped at the strobe before the hit, steps input A by a small charge
* just after AZ_IN opens. Its change at the latch input at that strobe, per volt of the step and
* against the signal's gain from input A to its strobe, is the fraction r of a stored term that is
* left at the decision. Input B holds only its own kT/C, under 2% of the stored power, and at tt, ss
* and ff a step on B leaves 3 to 23% less at the latch input than one on A, so the fraction of A is
* used for both.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice

* The supply comes from the corner; a .param vdd here can override it
.include benches/include/pin.inc
.param range=0
.param th_on=0

* Time the charge so that the latch input peaks near the CLK40 edge of 600 ns
* The fast range peaks about 22 ns after the charge, so its charge lands just after the strobe of
* 575 ns, and the first strobe to see it is the one at its peak. An earlier strobe would decide on
* the rising edge and start a burst, which a charge at threshold never does.
.param tpk={60n-38n*range}
.csparam tcharge={600n-tpk}

* Sensor with a 1000 e- hit, and an AC source for .noise
xsensor IN piaz_sensor qe=1000 tq={600n-tpk} ileak=0
iac IN 0 dc 0 ac 1

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

* Step input A by the charge kick 0.7 ns after AZ_IN starts to open
* The step is negative to keep the latch input below its trip point. At ss a positive one starts a
* burst, whose kickback moves the latch input.
.param kick=0
ikick 0 xdut.xdisc.xpreamp_a pwl(0 0 {taz+0.7n} 0 {taz+1.2n} {2*kick/1n} {taz+1.7n} 0)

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
save v(vdd) v(strobe) v(xdut.csa_out) v(xdut.xdisc.xpreamp_a) v(xdut.xdisc.latp) v(xdut.xdisc.latn)

* Measure each range: the signals of 1000 e-, two noise spectra, the sampled capacitances, the residue
foreach mode 0 1
  alterparam range = $mode
  alterparam kick = 0
  reset
  foreach hold rhold_a rhold_b rhold_p rhold_n
    alter $hold resistance = 1e20
  end
  tran 0.1n 720n
  meas tran supply_v avg v(vdd) from=0 to=720n

  * Sample the latch input as each strobe starts to rise
  * Take it at 10% of the supply: by the strobe's midpoint the kickback of the decision has
  * already moved the latch input, and inside the high phase it pulls it down by about 20 mV.
  let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
  let foot = 0.1 * supply_v
  let base_from = tcharge - 40n
  set foot = "$&foot"
  set base_from = "$&base_from"
  meas tran base_strobe when v(strobe)=$foot rise=1 td=$base_from
  meas tran latch_base find latch_diff at=$&base_strobe
  meas tran input_base find v(xdut.xdisc.xpreamp_a) at=$&base_strobe
  set base_strobe = "$&base_strobe"
  set latch_base = "$&latch_base"
  set input_base = "$&input_base"

  * Keep the largest of the first four strobes after the charge
  let latch_peak = latch_base
  let peak_strobe = 0
  foreach count 1 2 3 4
    meas tran hit_strobe when v(strobe)=$foot rise=$count td=$&tcharge
    meas tran hit_latch find latch_diff when v(strobe)=$foot rise=$count td=$&tcharge
    if hit_latch > latch_peak
      let latch_peak = hit_latch
      let peak_strobe = hit_strobe
    end
  end
  let latch_per_e = (latch_peak - latch_base) / 1000
  echo "$&latch_per_e $&peak_strobe" > noise_signal_$mode

  * Take the peaks at the CSA output and at input A, which CAC joins without delay
  meas tran csa_base find v(xdut.csa_out) at=$base_strobe
  meas tran csa_peak max v(xdut.csa_out) from=$&tcharge to=720n
  meas tran input_peak max v(xdut.xdisc.xpreamp_a) from=$&tcharge to=720n
  let csa_per_e = (csa_peak - csa_base) / 1000
  let input_per_e = (input_peak - input_base) / 1000
  set csa_per_e = "$&csa_per_e"
  set input_per_e = "$&input_per_e"

  * Run both noise analyses; each leaves its totals plot current, with the spectrum plot just before it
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
  echo "$latch_p $latch_n" > noise_caps_$mode
  echo "$csa_per_e $input_per_e $input_a $input_b" > noise_stored_$mode
  echo range $mode: sampled capacitances $input_a $input_b F at the preamp inputs, $latch_p $latch_n F at the latch inputs

  * Repeat the transient with the step, up to the strobe before the hit
  alterparam kick = -200e-18
  reset
  foreach hold rhold_a rhold_b rhold_p rhold_n
    alter $hold resistance = 1e20
  end
  let kick_stop = $base_strobe + 1e-9
  tran 0.1n $&kick_stop
  let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
  meas tran kick_strobe when v(strobe)=$foot rise=1 td=$base_from
  meas tran kick_latch find latch_diff at=$&kick_strobe
  meas tran kick_input find v(xdut.xdisc.xpreamp_a) at=$&kick_strobe
  let input_step = kick_input - ($input_base)
  let latch_step = kick_latch - ($latch_base)
  echo "$&input_step $&latch_step" > noise_residue_$mode
  echo range $mode: step of $&input_step V on input A leaves $&latch_step V at the latch input
end
.endc
.end
