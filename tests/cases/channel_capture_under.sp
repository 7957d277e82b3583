Known-answer channel deck: COUNT one under the decisions
* window hit 1.60e-6 1.80e-6
.end
