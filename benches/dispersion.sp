PIAZ threshold dispersion after auto-zero, one mismatch sample
* Slow range, in-time phase. The threshold is bisected after the normal baseline phase. The figure
* before compensation adds back the preamplifier output offset that auto-zero stored on Caz, taken
* at the input through the signal per electron at the latch input, measured with the threshold off.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice

.param vdd=1.8
.param vth=0.13
.param range=0
.param qe=2000
.param tpk=60n
.param th_on=1

* Sensor
xsensor IN piaz_sensor qe={qe} tq={600n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

.control
set num_threads=1
save v(disc) v(vdd) v(xdut.xdisc.latp) v(xdut.xdisc.latn) v(xdut.xdisc.xpreamp.op) v(xdut.xdisc.xpreamp.on)

* Measure the stored offset and the signal per electron with the threshold off
alterparam th_on = 0
alterparam qe = 1000
reset
tran 0.1n 720n
let stored = v(xdut.xdisc.xpreamp.op) - v(xdut.xdisc.xpreamp.on)
let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
meas tran stored_offset find stored at=399n
meas tran latch_base find latch_diff at=530n
meas tran latch_peak max latch_diff from=540n to=700n
let latch_per_e = (latch_peak - latch_base) / 1000
set stored_offset = "$&stored_offset"
set latch_per_e = "$&latch_per_e"

* Bisect the threshold between 500 and 3000 e- in 7 steps
alterparam th_on = 1
set low = 500
set high = 3000
set step = 0
while $step < 7
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam qe = $middle
  reset
  tran 0.1n 800n
  meas tran disc_bisect max v(disc) from=480n to=800n
  if disc_bisect gt v(vdd)[0] / 2
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
let threshold = ($low + $high) / 2
let offset_e = $stored_offset / $latch_per_e
let raw = threshold - offset_e
echo "threshold_e = $&threshold"
echo "offset_stored_e = $&offset_e"
echo "threshold_raw_e = $&raw"
.endc
.end
