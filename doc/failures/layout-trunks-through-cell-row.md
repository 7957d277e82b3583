# Vertical trunks blocked by the standard cell pins

## What failed
The first route plan put each net's metal 3 trunk near the middle of its pins. Magic's DRC reported metal 3 spacing errors at the standard cell row (x about 0.5 to 0.8 um, and wherever a trunk crossed the row), and the plan had put several trunks on top of each other where no free place was found.

## Cause
Every standard cell pin is brought out as a metal 3 stub, and the stubs are about 0.5 to 1 um apart along the row, so no 0.64 um metal 3 track crosses the row between them. Trunks ending in the channels next to the row are blocked the same way.

## Fix
Trunks of nets that reach the channels of the cell row are placed beyond the row ends, and a channel below the row is kept 0.8 um clear of the channel above the last transistor row, so a trunk ending there never meets a pin stub. Magic then reported no error. The cost is width: the core grew from 29 to 36 um.
