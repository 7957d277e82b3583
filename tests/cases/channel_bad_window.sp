Known-answer channel deck: a window line without its end
* window hit 0.50e-6 0.85e-6
* window hit 2.30e-6
.end
