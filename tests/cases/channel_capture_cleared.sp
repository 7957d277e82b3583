Known-answer channel deck: COUNT cleared 10 ns after it loads
* window hit 1.20e-6 1.40e-6
.end
