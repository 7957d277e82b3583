Known-answer channel deck: unknown window kind
* window hit 0.50e-6 0.85e-6
* window small 2.30e-6 2.55e-6
.end
