# Top dummy row tied through metal 5

## What failed
In the first array the exits of the active columns ran up through the top dummy row between each dummy's top plate and its bottom-plate strip, so those dummies were tied to VSS by a metal 5 strap with via4 on their top plates. Magic's DRC on build/layout/piaz_disc.gds reported six "can't overlap those layers" errors at the via4 cuts.

## Cause
The generated MIM cell fills its top plate with via3 contacts, and Magic refuses a via4 painted in the parent over a contact of the child cell.

## Fix
The exits run in the gaps between columns instead (top plate lane at the left of a column, bottom plate lane at the right), so every dummy ties its top plate to its own bottom-plate strip in metal 4 inside the unit. The metal 5 strap is gone.
