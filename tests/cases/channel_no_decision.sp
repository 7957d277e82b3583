Known-answer channel deck: a hit window with no decision
* window hit 0.50e-6 0.85e-6
* window hit 2.05e-6 2.30e-6
.end
