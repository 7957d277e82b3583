PIAZ CSA and Krummenacher loop stability
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
vfast fast 0 {vdd}

* Build one amplifier with its own bias, the sensor on IN and the next stage on CSA_OUT
.subckt csa_bench range a b_cf b_krum vdd vss
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in a range vbp vcp vbn vcn vbk vref b_cf b_krum vdd vss piaz_csa
cdet in vss 100f
cac a pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp a vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

.control
set num_threads=1
save a1 x1 a2 x2 a3 x3 a4 x4 vi1#branch vm1#branch vi2#branch vm2#branch vi3#branch vm3#branch vi4#branch vm4#branch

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
