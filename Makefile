# levbiquadlib: views, sign-off and the DDCC's own runs
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG = signoff/biquad.toml
CORNERS = tt ss ff

.PHONY: views cells check passives netlists drc lvs pex signoff test sizing alpha characterise proof attempts attempts-integrating gmid clean

CELLS = build/cells

views:
	$(PYTHON) -m levbiquadlib views -o build

# the five primitives as the command line writes them, signed off by signoff/cells.toml
cells:
	$(PYTHON) -m levbiquadlib cell pair --dev nfet_01v8_lvt --w 4 --l 0.5 --m 4 --style centroid -o $(CELLS)
	$(PYTHON) -m levbiquadlib cell mirror --dev pfet_01v8_lvt --w 8 --l 0.35 --ratio 1:1:1 -o $(CELLS)
	$(PYTHON) -m levbiquadlib cell mim --c 4p -o $(CELLS)
	$(PYTHON) -m levbiquadlib cell res --r 10k -o $(CELLS)
	$(PYTHON) -m levbiquadlib cell ring --around $(CELLS)/pair.gds -o $(CELLS)

# guard rings and common centroids of every cell, read from the GDS
check: views cells
	$(PYTHON) -m levbiquadlib check build/gds/*.gds $(CELLS)/*.gds

# the cells' resistor and capacitor at each corner of the last cells run, against hand values
passives:
	$(PYTHON) -m levbiquadlib.passives build/signoff/cells

# refresh the committed SPICE and LEF after a change to the cells
netlists: cells
	$(PYTHON) -m levbiquadlib views -o build --commit
	mkdir -p netlists/cells lef/cells
	cp $(CELLS)/*.spice netlists/cells/
	cp $(CELLS)/*.lef lef/cells/

drc: views
	signoff run $(CONFIG) --only drc

lvs: views
	signoff run $(CONFIG) --only lvs

pex: views
	signoff run $(CONFIG) --only pex

signoff: views
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

# sizing reports of the DDCC cells of both forms, schematic level, at the three corners
sizing:
	$(PYTHON) -m levbiquadlib ddcc-report -o doc/ddcc_sizing.txt
	$(PYTHON) -m levbiquadlib ddcc-report --form integrating -o doc/ddcc_integrating_sizing.txt

# Z+ and Z- current transfer over +-25 uA on the extracted cells
alpha: views
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ddcc_alpha --corner $$corner || exit 1; done

# alpha, beta, r_z and the lag at f0 from the last sign-off run's benches
# the ideal network of each form in ngspice against the sympy model, and its sensitivities
proof:
	$(PYTHON) -m levbiquadlib proof
	$(PYTHON) -m levbiquadlib proof --form integrating

# the recorded attempts on the biquad's rows, schematic level, at the three corners
attempts:
	$(PYTHON) benches/attempts.py -j 6

# the same for the integrating biquad, and its knob L grid of lead capacitors (fF)
attempts-integrating:
	$(PYTHON) benches/integrating/attempts.py -j 6
	$(PYTHON) benches/integrating/attempts.py --grid 0,400,600,700,800 0,250,300,350,400 -j 6

# the integrating form's model against its vm bench at tt, with alpha, beta and r_z of the
# cells' schematic, as the vm bench runs the block on the schematic
characterise:
	$(PYTHON) -m levbiquadlib characterise build/signoff/biquad/spec
	signoff sim signoff/biquad_integrating.toml ddcc_ac --schematic --corner tt >/dev/null
	signoff sim signoff/biquad_integrating.toml ddcc_char --schematic --corner tt >/dev/null
	$(PYTHON) -m levbiquadlib characterise --form integrating build/signoff/biquad_integrating/spec \
		build/signoff/biquad_integrating.sim.ddcc_ac/spec build/signoff/biquad_integrating.sim.ddcc_char/spec

gmid:
	$(PYTHON) -m levbiquadlib.gmid

clean:
	rm -rf build
