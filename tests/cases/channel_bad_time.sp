Known-answer channel deck: a window time with a SPICE suffix
* window hit 500n 850n
.end
