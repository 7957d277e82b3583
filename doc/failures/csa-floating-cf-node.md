# Operating point lost at the middle node of Cf

## What failed
With Cf built from two MIM units in series, ngspice reported a singular matrix at the node between them, its operating point failed and silently became a transient one. The result had IN at 0.28 V and CSA_OUT at the rail, and .noise and .ac started from that wrong point.

## Cause
The kit models the MIM capacitor as an ideal capacitor, so the node between the two units has no DC path at all.

## Fix
An off nfet_01v8 (W/L 0.42/0.5, gate, source and bulk at VSS) has its drain on the middle node. Its junction and channel leakage define the node at DC, near 0 V, and the operating point now converges to the right solution (IN 0.49 V, CSA_OUT 0.41 V at tt). The device adds about 0.3 fF to the node.
