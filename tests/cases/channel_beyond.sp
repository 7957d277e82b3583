Known-answer channel deck: a window past the end of the run
* window hit 0.50e-6 0.85e-6
* window hit 2.50e-6 2.80e-6
.end
