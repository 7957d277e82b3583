Known-answer channel deck: HIT falls only after the next window has begun
* window hit 0.70e-6 0.87e-6
* window quiet 0.87e-6 0.99e-6
.end
