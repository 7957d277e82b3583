Known-answer channel deck: no window line
* windows are missing from this deck
.end
