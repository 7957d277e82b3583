Known-answer channel deck: windows listed earliest first
* window quiet 0.85e-6 1.00e-6
* window hit 1.00e-6 1.30e-6
* window hit 2.30e-6 2.55e-6
.end
