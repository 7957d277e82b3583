Known-answer channel deck: windows listed latest first
* window hit 1.00e-6 1.30e-6
* window quiet 0.85e-6 1.00e-6
* window hit 0.50e-6 0.85e-6
.end
