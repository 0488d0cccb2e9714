#!/usr/bin/env python3
"""What the kit's KLayout deck finds of rule M1.e, on two small layouts drawn at run time."""

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check import check, summary  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_DRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                       "run_drc.py")
RULE_MARGINS = os.path.join(ROOT, "layout", "rule_margins.py")
METAL1 = (8, 0)
VIOLATED = re.compile(r"Violated rules are : \{(.*)\}")
PASSED = "No DRC violations detected"

def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for box in boxes:
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    layout.write(path)
    return path


def kit_rules(path, folder):
    """Rules that the kit's deck reports on the Metal1 table, or None when its log says neither."""
    result = subprocess.run([sys.executable, KIT_DRC, f"--path={path}", "--table=metal1", "--no_density",
                             f"--run_dir={folder}"], capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    match = VIOLATED.search(log)
    if match and result.returncode != 0:
        return {name.strip().strip("'\"") for name in match.group(1).split(",")}
    if PASSED in log and result.returncode == 0:
        return set()
    print(log[-2000:])
    return None


def own_margin(path):
    result = subprocess.run([sys.executable, RULE_MARGINS, path], capture_output=True, text=True, timeout=600)
    match = re.search(r"^m1_e_margin_um = (-?[0-9.]+)$", result.stdout, re.MULTILINE)
    return float(match.group(1)) if match and result.returncode == 0 else None


def main():
    if not os.path.isfile(KIT_DRC):
        print(f"the kit's DRC script is missing: {KIT_DRC}")
        return 1
    with tempfile.TemporaryDirectory(prefix="kit_wide_space_") as folder:
        # 0.20 um apart over a 3 um run, against 0.22 um beside a line wider than 0.3 um
        one_wide = draw(os.path.join(folder, "one_wide.gds"), [(0, 0, 0.5, 3), (0.7, 0, 0.9, 3)])
        two_wide = draw(os.path.join(folder, "two_wide.gds"), [(0, 0, 0.5, 3), (0.7, 0, 1.2, 3)])

        rules = kit_rules(one_wide, os.path.join(folder, "one"))
        check("kit deck flags M1.e beside one wide line", rules is not None and "M1.e" in rules, f"read {rules}")

        # the miss that the open item kit_wide_space_deck describes
        rules = kit_rules(two_wide, os.path.join(folder, "two"))
        check("kit deck misses M1.e between two wide lines", rules == set(), f"read {rules}")

        for name, path in (("one wide line", one_wide), ("two wide lines", two_wide)):
            margin = own_margin(path)
            check(f"own measurement reads -0.02 um of M1.e margin, {name}",
                  margin is not None and abs(margin + 0.02) <= 0.001, f"read {margin}")
    return summary()


if __name__ == "__main__":
    sys.exit(main())
