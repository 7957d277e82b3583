* Sensor and bump
* Each charge leaves the sensor node as a 1 ns triangular current, so electrons reach IN through
* the bump resistance. Leakage is drawn from the same node.
.subckt piaz_sensor BUMP params: qe=0 tq=100n qe2=0 tq2=1 qe3=0 tq3=2 qe4=0 tq4=3 ileak=0
.param qc={qe*1.602177e-19}
.param qc2={qe2*1.602177e-19}
.param qc3={qe3*1.602177e-19}
.param qc4={qe4*1.602177e-19}
isig sensor 0 pwl(0 0 {tq} 0 {tq+0.5n} {2*qc/1n} {tq+1n} 0 {tq2} 0 {tq2+0.5n} {2*qc2/1n} {tq2+1n} 0
+ {tq3} 0 {tq3+0.5n} {2*qc3/1n} {tq3+1n} 0 {tq4} 0 {tq4+0.5n} {2*qc4/1n} {tq4+1n} 0)
ileak sensor 0 {ileak}
cdet sensor 0 100f
rbulk sensor 0 20g
rbump sensor BUMP 50
.ends
