Known-answer channel deck: a stale decision at the first strobe, a hit whose first decision ends after the fall of STROBE, then a hit whose HIT falls after its window
* window quiet 0.06e-6 0.19e-6
* window hit 0.20e-6 0.52e-6
* window quiet 0.52e-6 0.69e-6
* window hit 0.70e-6 0.87e-6
.end
