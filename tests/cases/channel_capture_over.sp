Known-answer channel deck: COUNT one over the decisions
* window hit 1.40e-6 1.60e-6
.end
