# levbiquadlib: views, sign-off and the DDCC's own runs
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG = signoff/biquad.toml
CORNERS = tt ss ff

.PHONY: views netlists drc lvs pex signoff test sizing alpha characterise proof attempts gmid clean

views:
	$(PYTHON) -m levbiquadlib views -o build

# refresh the committed SPICE and LEF after a change to the cells
netlists:
	$(PYTHON) -m levbiquadlib views -o build --commit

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
# the ideal network in ngspice against the sympy model, and the G1 and beta13 sensitivities
proof:
	$(PYTHON) -m levbiquadlib proof

# the recorded attempts on the biquad's rows, schematic level, at the three corners
attempts:
	$(PYTHON) benches/attempts.py -j 6

characterise:
	$(PYTHON) -m levbiquadlib characterise build/signoff/biquad/spec

gmid:
	$(PYTHON) -m levbiquadlib.gmid

clean:
	rm -rf build
