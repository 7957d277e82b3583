* Supplies, reference current and static pins
* IREF comes from a source at VDD, so the supply current includes it.
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 1u
vvth vth_s 0 {vth}
rvth vth_s VTH 1k
vcalhi VCAL_HI 0 0.6
vcallo VCAL_LO 0 0.6
vinj inj_s 0 0
rinj inj_s INJ 1k
vrange range_s 0 {range*vdd}
rrange range_s RANGE 1k
