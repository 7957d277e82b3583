PIAZ CSA and Krummenacher loop stability
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.include build/xschem/piaz_inj.spice
.include benches/include/sensor.inc

* The supply comes from the corner; a .param vdd here can override it

vdd vdd 0 {vdd}
vss vss 0 0
vfast fast 0 {vdd}

* Build one amplifier as piaz_analog wires it, with the discriminator on CSA_OUT
* The discriminator's switches are open and its strobe stopped, as between hits. Its floating nodes
* (the preamplifier inputs and the latch inputs) get their DC level through 10 GOhm to VCM, which
* sets the operating point of .ac without loading them: the corner is below 1 kHz, three decades
* under either crossover. They are noiseless, and their 500 us time constant is long against the
* transient that gives the undershoot.
.subckt csa_bench range a b_cf b_krum vdd vss qe=0 tq=100n
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in a range vbp vcp vbn vcn vbk vref b_cf b_krum vdd vss piaz_csa
xinj in vss vcal vcal vdd vss piaz_inj
xdisc a vth vcm ipre iosc vss vss vdd vss vss vss range disc strobe busy vdd vss piaz_disc
xsensor in piaz_sensor qe={qe} tq={tq} ileak=0
vvth vth_s vss 0.13
rvth vth_s vth 1k
vcal vcal vss 0.6
cdisc disc vss 5f
rhold_a xdisc.xpreamp_a vcm 10g noisy=0
rhold_b xdisc.xpreamp_b vcm 10g noisy=0
rhold_p xdisc.latp vcm 10g noisy=0
rhold_n xdisc.latn vcm 10g noisy=0

* Add the wire loads of piaz_analog
cw_in in vss 5f
cw_csa_out a vss 4f
cw_vcm vcm vss 3f
cw_ipre ipre vss 3f
cw_iosc iosc vss 3f
cw_vbp vbp vss 3f
cw_vcp vcp vss 3f
cw_vbn vbn vss 3f
cw_vcn vcn vss 3f
cw_vbk vbk vss 3f
cw_vref vref vss 3f
.ends

* Break the Cf loop (cases 1, 2), then the Krummenacher loop (cases 3, 4), slow range first. Middlebrook's
* method: a series voltage from the driving node a to x, then a shunt current into x, ahead of the loop input b
.param av=1 ai=0
xcs0 vss a1 b1 a1 vdd vss csa_bench
vi1 x1 a1 dc 0 ac {av}
ii1 vss x1 dc 0 ac {ai}
vm1 x1 b1 dc 0
xcs1 fast a2 b2 a2 vdd vss csa_bench
vi2 x2 a2 dc 0 ac {av}
ii2 vss x2 dc 0 ac {ai}
vm2 x2 b2 dc 0
xks0 vss a3 a3 b3 vdd vss csa_bench
vi3 x3 a3 dc 0 ac {av}
ii3 vss x3 dc 0 ac {ai}
vm3 x3 b3 dc 0
xks1 fast a4 a4 b4 vdd vss csa_bench
vi4 x4 a4 dc 0 ac {av}
ii4 vss x4 dc 0 ac {ai}
vm4 x4 b4 dc 0

* Close both loops and inject 10 ke- in each range for the undershoot
xts0 vss out0 out0 out0 vdd vss csa_bench qe=10000 tq=100n
xts1 fast out1 out1 out1 vdd vss csa_bench qe=10000 tq=100n

.control
set num_threads=1
save a1 x1 a2 x2 a3 x3 a4 x4 vi1#branch vm1#branch vi2#branch vm2#branch vi3#branch vm3#branch vi4#branch vm4#branch out0 out1

* Measure the undershoot below the baseline after 10 ke-
echo running 10 ke- in both ranges
tran 0.5n 1.2u 0 1n
foreach range 0 1
  meas tran base find v(out$range) at=99n
  meas tran peak max v(out$range) from=100n to=1.2u
  let half = base + (peak - base) / 2
  meas tran thalf when v(out$range)=half fall=1 from=100n
  meas tran floor min v(out$range) from=thalf to=1.2u
  let height_mv = (peak - base) * 1e3
  let under_mv = (base - floor) * 1e3
  echo range $range: baseline $&base V, peak $&height_mv mV above it, undershoot $&under_mv mV
  if $range eq 0
    let undershoot_slow = under_mv
  else
    let undershoot_fast = under_mv
  end
end
echo undershoot_slow_mv = $&undershoot_slow
echo undershoot_fast_mv = $&undershoot_fast

* Inject voltage, then current
echo running the voltage injection
ac dec 40 1k 10G
alterparam av=0
alterparam ai=1
reset
echo running the current injection
ac dec 40 1k 10G

* Combine the two injections into the loop gain of each case
let pm = vector(4)
let k = 1
while k le 4
  if k eq 1
    let tv = -ac1.a1/ac1.x1
    let ti = vi1#branch/vm1#branch
  end
  if k eq 2
    let tv = -ac1.a2/ac1.x2
    let ti = vi2#branch/vm2#branch
  end
  if k eq 3
    let tv = -ac1.a3/ac1.x3
    let ti = vi3#branch/vm3#branch
  end
  if k eq 4
    let tv = -ac1.a4/ac1.x4
    let ti = vi4#branch/vm4#branch
  end
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fc when mag=0 fall=last
  meas ac ph find phase at=fc
  let margin = 180 + ph
  while margin gt 180
    let margin = margin - 360
  end
  let pm[k-1] = margin
  echo case $&k: crossover $&fc Hz, phase margin $&margin deg
  let k = k + 1
end

* Report the worse range of each loop
let csa_pm = min(pm[0], pm[1])
let krum_pm = min(pm[2], pm[3])
echo csa_pm_deg = $&csa_pm
echo krum_pm_deg = $&krum_pm
.endc
.end
