# Schematics: redraw the six xschem leaf cells from their generators
.PHONY: schematics
schematics:
	python3 scripts/schematics/csa_bias_inj.py
	python3 scripts/schematics/preamp.py
	python3 scripts/schematics/latch.py
	python3 scripts/schematics/osc.py
