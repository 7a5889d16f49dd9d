"""Writes input_admittance_values.json: ngspice values of fa_1's CIN by charge over the swing and by AC admittance.

CIN's admittance dips sharply where fa_1's inner nodes switch, so the halving of the curve has work
to do here. Run from the project root:
    PYTHONPATH=src .venv/bin/python tests/cases/input_admittance_values.py [build]
"""
import json
import sys
from pathlib import Path

from knit_corners import capacitance, characterize
from knit_corners.corner import parse_corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CELL = "sky130_fd_sc_hd__fa_1"
PIN = "CIN"
CORNER = "tt:1.80V:25C"


def main(build):
    setup = make_setup(parse_corner(CORNER))
    runner = Runner(build, workers=1)
    cell = read_facts(CELL, setup.grid_source)
    arcs = characterize.cell_arcs(cell)
    number = cell.inputs.index(PIN)
    values = runner.require(capacitance.capacitance_deck(setup, cell, arcs)[0])
    charge = {edge: values[f"c{number}_{edge}"] for edge in ("qr", "qf", "tr", "tf")}
    (probe,) = [probe for probe in capacitance._input_probes(cell, arcs) if probe["pin"] == PIN]
    curve = capacitance.AdmittanceCurve(capacitance.first_biases(setup.vdd))
    while curve.wanted:
        deck, keys = capacitance.input_admittance_deck(setup, cell, [probe], {PIN: curve.wanted})
        found = runner.require(deck)
        curve.add({bias: found[key] for key, (_, bias) in keys.items()})
        curve.advance(f"{CELL} input {PIN}")
    record = {
        "generator": "tests/cases/input_admittance_values.py",
        "ngspice": runner.version,
        "corner": CORNER, "cell": CELL, "pin": PIN, "side_levels": probe["levels"],
        "frequency_hz": capacitance.INPUT_AC_FREQUENCY, "vdd": setup.vdd,
        "capacitance_unit_farad": setup.units["capacitance"],
        "charge_coulomb": charge,
        "admittance_farad": {repr(bias): value for bias, value in sorted(curve.values.items())},
    }
    Path(__file__).with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
