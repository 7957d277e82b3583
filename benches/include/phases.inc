* Baseline phase driven from the bench
* Each phase is a 0.5 ns edge through 1 kOhm, changing 0.3 ns after a CLK40 rising edge as the
* sequencer's flops would: AZ_IN opens at taz, AZ_LAT four cycles later, the threshold steps one
* cycle after that and strobing starts two cycles later. With th_on=0 the threshold is never
* applied. The DC values hold the switches open and the latch in reset, the state that .noise needs.
.param taz=300.3n
vazin azin_s 0 dc 0 pwl(0 {vdd} {taz} {vdd} {taz+0.5n} 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 dc 0 pwl(0 {vdd} {taz+100n} {vdd} {taz+100.5n} 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 dc {vdd*th_on} pwl(0 0 {taz+125n} 0 {taz+125.5n} {vdd*th_on})
rthen then_s TH_EN 1k
vsen sen_s 0 dc 0 pwl(0 0 {taz+175n} 0 {taz+175.5n} {vdd})
rsen sen_s STROBE_EN 1k
vbusyclr BUSY_CLR 0 0
