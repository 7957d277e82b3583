Known-answer channel deck: HIT rises 5 ns after a clock edge
* window hit 0.50e-6 0.85e-6
* window hit 1.75e-6 2.05e-6
.end
