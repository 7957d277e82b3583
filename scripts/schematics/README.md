# Schematic generators

The six xschem leaf schematics in `xschem/` are drawn by the Python scripts in this folder. The
first text line of every schematic names the script that drew it. To change a device, you edit
the script and redraw the schematic rather than editing it in xschem, because the next redraw
would overwrite the edit.

| script | draws | sizes |
|---|---|---|
| `csa_bias_inj.py` | piaz_csa, piaz_bias, piaz_inj | `sizes.json` |
| `preamp.py` | piaz_preamp | dictionary at the top of the script |
| `latch.py` | piaz_latch | dictionary at the top of the script |
| `osc.py` | piaz_osc | dictionary at the top of the script |

All four use `schematic.py`. It places the devices on a grid in the order they are drawn and puts
a short wire and a net label on every pin, so the connections are made by label and the netlist
lists the devices in drawing order. `csa_bias_inj.py` uses the tighter `CompactSchematic` layout.
Only the Python 3 standard library is needed.

## Redrawing

From the top of the repository, run:

```
make schematics
```

This rewrites all six files in `xschem/`. You then build the netlists as usual with `make netlists`.

To try a size without touching the project, you can write to another folder and override sizes
by name (the keys of `sizes.json` or of the dictionary in the script). An unknown name is an error.

```
python3 scripts/schematics/osc.py --out /tmp/osc_try Ws=3.5
```

## Checking a redraw

A change that only moves or relabels objects must leave the netlists unchanged. Compare
`build/xschem/*.spice` from before and after the redraw. Apart from comment lines, they must be
identical.
