* Baseline phase driven from the bench
* Each phase is a 0.5 ns edge through 1 kOhm, changing 0.3 ns after a CLK40 rising edge as the
* sequencer's flops would: AZ_IN opens at taz, AZ_LAT four cycles later, the threshold steps one
* cycle after that and strobing starts nsettle cycles later. With th_on=0 the threshold is never
* applied. The DC values hold the switches open and the latch in reset, the state that .noise needs.
* The transient starts from the operating point with the switches closed, so a 100 ns baseline
* phase is enough for the bench; the 250 ns minimum of the AZ pin is the sequencer's.
.param taz=100.3n nsettle=4
.csparam tstrobe={taz+125n+nsettle*25n}
.csparam tedge={taz-0.3n+225n+nsettle*25n}
vazin azin_s 0 dc 0 pwl(0 {vdd} {taz} {vdd} {taz+0.5n} 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 dc 0 pwl(0 {vdd} {taz+100n} {vdd} {taz+100.5n} 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 dc {vdd*th_on} pwl(0 0 {taz+125n} 0 {taz+125.5n} {vdd*th_on})
rthen then_s TH_EN 1k
vsen sen_s 0 dc 0 pwl(0 0 {taz+125n+nsettle*25n} 0 {taz+125.5n+nsettle*25n} {vdd})
rsen sen_s STROBE_EN 1k
vbusyclr BUSY_CLR 0 0
