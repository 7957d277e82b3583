Known-answer channel deck: overlapping windows
* window hit 0.50e-6 0.85e-6
* window quiet 0.80e-6 1.00e-6
.end
