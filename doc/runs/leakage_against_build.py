"""Each leakage_power group of an earlier build's per-cell libraries against today's method.

Solves every state of each library's cell on the kit netlists by `leakage.solve` at the given corners,
runs its gmin proof, and prints each cell's largest difference from the earlier group, the count of
groups more than 0.1% apart and the largest of all (design review K1). Run from the project root:
    PYTHONPATH=src .venv/bin/python doc/runs/leakage_against_build.py KIT OLD_BUILD_CORNERS OUT CORNER...
where OLD_BUILD_CORNERS holds one folder of per-cell libraries a corner (build/kit of a CI run, or
build/sg13g2/kit) and CORNER is as `char --corner` takes it.
"""
import json
import re
import sys
from pathlib import Path

from knit_corners import leakage
from knit_corners.corner import parse_corner
from knit_corners.setup import make_setup
from knit_corners.spice import Runner

GROUP = re.compile(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]*)";')
SHOWN_PERCENT = 0.1


def main(own, old, out, *corners):
    runner = Runner(Path(out), workers=1, kit_name=own)
    rows = []
    for text in corners:
        setup = make_setup(parse_corner(text, own))
        libraries = sorted((Path(old) / setup.corner.name).glob("*.lib"))
        if not libraries:
            raise SystemExit(f"no library under {Path(old) / setup.corner.name}")
        for path in libraries:
            earlier = {when: float(value) for value, when in GROUP.findall(path.read_text())}
            facts = setup.facts(path.stem)
            figures, unsolved = leakage.measure(setup, runner, facts)
            if unsolved or len(figures) != len(earlier):
                raise SystemExit(f"{setup.corner.name} {path.stem}: {len(earlier)} groups, {len(figures)} solved, "
                                 f"unsolved {unsolved}")
            proof = leakage.prove_gmin(setup, runner, facts, figures)
            found = [(setup.corner.name, path.stem, figure.when, earlier[figure.when],
                      figure.power / setup.units["power"]) for figure in figures]
            rows += found
            worst = max(found, key=lambda row: abs(row[4] / row[3] - 1))
            print(f"{setup.corner.name} {path.stem}: {len(found)} groups, largest {100 * (worst[4] / worst[3] - 1):+.3f}% "
                  f"({worst[2]}), gmin proof {proof['moved_percent']:.3f}%", flush=True)
    apart = [row for row in rows if abs(row[4] / row[3] - 1) * 100 > SHOWN_PERCENT]
    worst = max(rows, key=lambda row: abs(row[4] / row[3] - 1))
    print(f"{len(rows)} groups, {len(apart)} more than {SHOWN_PERCENT:g}% apart; largest "
          f"{100 * (worst[4] / worst[3] - 1):+.3f}% ({worst[0]} {worst[1]} {worst[2]}: {worst[3]:.6g} to {worst[4]:.6g})")
    (Path(out) / "leakage_against_build.json").write_text(json.dumps(rows) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
