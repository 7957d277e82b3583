Known-answer channel deck: two hits and a small one, all good
* window quiet 0.35e-6 0.50e-6
* window hit 0.50e-6 0.85e-6
* window quiet 0.85e-6 1.00e-6
* window hit 1.00e-6 1.30e-6
* window hit 2.30e-6 2.55e-6
.end
