Known-answer channel deck: a decision in a quiet window
* window quiet 0.35e-6 0.50e-6
* window hit 0.50e-6 0.85e-6
* window quiet 1.30e-6 1.45e-6
.end
