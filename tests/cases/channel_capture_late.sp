Known-answer channel deck: COUNT loads 3.5 ns after HIT falls
* window hit 1.00e-6 1.20e-6
.end
