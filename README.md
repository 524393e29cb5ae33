# levbiquadlib

A Python library of typed layout primitives for SKY130 (sky130A) and the
blocks built from them. The first block is the three-DDCC general mixed-mode
universal biquad of "General Mixed-Mode Single-Output DDCC-based Universal
Biquad Filter" (Lee and Yang), on one 1.4 V supply with a 0.7 V mid-rail,
R = 10 kOhm, C = 4 pF, f0 = 3.98 MHz and Q = 1. Its integrating form, with
the capacitors on Z and the resistors on X, is a second block beside it, with
DDCC cells of its own for the resistive load. Every cell gives its SPICE
netlist, its GDS and its LEF from one Python object, drawn from the sky130A
layer numbers by our own code.

## Getting started

Set up once, then build every view and run the whole sign-off of each form:

    python3.11 -m venv .venv && .venv/bin/pip install -e '.[test]'
    make signoff
    make signoff CONFIG=signoff/biquad_integrating.toml
    make cells && signoff run signoff/cells.toml && make passives

`make cells` writes the five primitives of the next section into
build/cells, and signoff/cells.toml signs them off as cells. `make passives`
then holds that run's resistor and capacitor at every corner against hand
values from the kit's corner parameters. `make check` runs our own guard-ring
and centroid checks on the GDS of every DDCC cell and of the five cells.

Run the tests:

    .venv/bin/python -m pytest -q

`make drc`, `make lvs` and `make pex` run one check each. `make sizing`
remakes the DDCC sizing reports (doc/ddcc_sizing.txt for the paper's form and
doc/ddcc_integrating_sizing.txt for the integrating form) from the schematic, and
`make characterise` prints the DDCC's α, β, r_z and lag at f0 per corner from
the benches of the last sign-off run, and the integrating form's model
against its vm bench at tt. `make alpha` reruns the Z current transfer on the
extracted cells alone. `make proof` runs the ideal networks of both forms in
ngspice against their sympy models, every routing, and the sensitivities
(G1 and β13 of the paper's form, G1 and β21 of the integrating form). `make
attempts` reruns the recorded attempts on the biquad's rows (benches/attempts.py,
the vm and supply benches on the schematic with the cells of each attempt), and
`make attempts-integrating` those of the integrating biquad with its knob L
grid (benches/integrating/attempts.py).

## Single cells from the command line

`python -m levbiquadlib cell` draws one primitive and writes NAME.spice,
NAME.gds and NAME.lef into the folder given with `-o`, then prints their
paths. NAME is the kind unless `--name` gives another.

    python -m levbiquadlib cell pair   --dev nfet_01v8_lvt --w 4 --l 0.5 --m 4 --style centroid -o build/
    python -m levbiquadlib cell mirror --dev pfet_01v8_lvt --w 8 --l 0.35 --ratio 1:1:1 -o build/
    python -m levbiquadlib cell mim    --c 4p -o build/
    python -m levbiquadlib cell res    --r 10k -o build/
    python -m levbiquadlib cell ring   --around build/pair.gds -o build/

For a pair and a mirror, `--w` is the width of one finger in µm and `--l` the
gate length in µm. Fingers come in two-finger units around a drain, so `--m`
is always even. In a pair, `--m` counts the fingers of each device, so the
first call gives devices A and B four fingers 4 µm wide each, drawn ABBA. In
a mirror, `--m` counts the fingers for each 1 of the ratio (4 by default), so
`--ratio 1:2 --m 4` gives the reference 4 fingers and the output 8. Pairs,
mirrors and resistors are drawn inside a tap ring on their body net, and
`cell ring` puts a ring around the top cell of any GDS that has its netlist
beside it. `--help` after each kind lists its arguments and their units.

Bad input (an unknown device, a size outside the model's range, an odd
finger count, a malformed quantity such as `4q`, an unreadable `--around`
file, a folder that cannot be made) stops the command with exit code 2 and
one line on stderr that names the argument, and nothing is written.

## What the project needs

- The sky130A PDK under `$PDK_ROOT`, ngspice (45), Magic, Netgen and KLayout on
  the PATH.
- `signoff`, the sign-off tool of this workplace. It judges DRC, LVS,
  extraction, LEF, the specification's rows and the planted faults. Only a run
  whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that failed is on the pending list (signoff/pending), which CI prints.
- Python 3.11 with gdstk, numpy, sympy, KLayout's Python module (klayout, for
  the geometry checks), and pytest and lcapy for the tests
  (from PyPI, through pyproject.toml). lcapy gives the tests a second
  symbolic solution of the network. `.ci/run` installs them and the Debian
  packages it uses.

## Layout of the repository

| folder | contents |
|---|---|
| levbiquadlib/ | units, tech (layers and rules), geometry, prims (rows, pairs, mirrors, stacks, guard rings, xhigh_po resistors, MIM arrays), blocks (assembler, DDCC sizing and cells, the schematics of both biquads), views (LEF), cli (the cell command), checks (guard rings and centroids read from the GDS), passives (hand values of the resistor and capacitor at the kit's corners), characterise (tracking errors from sign-off runs), theory (both networks in sympy) and proof (their ideal networks in ngspice) |
| levbiquadlib/data/gmid.csv | gm/Id tables of the low-Vt and native devices, generated by `make gmid` |
| benches/ | ngspice decks: the specification's benches, the cells' resistor and capacitor benches in benches/cells/, the DDCC's characterisation benches (two of them written by the .py beside them, and each with the rails check of sanity.py), the integrating form's benches in benches/integrating/ (the DDCC's written by decks.py there, the block's vm, supply and startup by block.py, and its attempts in attempts.py), the DDCC sizing runs, the biquad's vm (written by vm.py) and supply benches, the biquad's attempts (attempts.py), and ideal.sp and ideal_integrating.sp, the ideal networks written by `python -m levbiquadlib proof [--form integrating] --deck` |
| netlists/, lef/ | committed SPICE and LEF of the signed-off cells (the five primitives in netlists/cells and lef/cells), held equal to a fresh build |
| signoff/ | biquad.toml and biquad_integrating.toml, cells.toml for the five primitives, the locked limits files and the pending list |
| doc/ | the primitives as cells and the geometry checks, the DDCC as built and characterised, the integrating form's DDCC, their sizing reports, both biquads on the schematic, the theory of both networks and the design review table |
| tests/ | pytest; tests/cases/ holds our own test inputs (the geometry checks' cases are drawn at test time), tests/faults/ the planted faults |
