Known-answer channel deck: one decision
* window hit 2.30e-6 2.55e-6
.end
