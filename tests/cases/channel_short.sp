Known-answer channel deck: COUNT one short of the decisions
* window hit 1.45e-6 1.75e-6
.end
