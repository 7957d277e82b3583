Known-answer channel deck: no hit window
* window quiet 0.35e-6 0.50e-6
.end
