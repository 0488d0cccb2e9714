#!/usr/bin/env python3
"""Known-answer tests of layout/rule_margins.py on small layouts drawn at run time."""

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check import check, summary  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_margins.py")
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")
LOCATION = re.compile(r"^LU\.b worst at \((-?[0-9.]+), (-?[0-9.]+)\) um$", re.MULTILINE)
TOLERANCE = 0.01

# GDS numbers of the kit's layer table, written out here so that the script's own reading of the
# table is checked against them
GDS = {"Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "Metal1": (8, 0),
       "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

def draw(path, boxes, top_names=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for top_name in top_names:
        cell = layout.create_cell(top_name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*GDS[layer])).insert(db.DBox(*box))
    layout.write(path)
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=900)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def expect(name, arguments, code, values=None, absent=()):
    result, figures = run(*arguments)
    check(f"{name}: exit {code}", result.returncode == code,
          f"exit {result.returncode}, stderr {result.stderr.strip()!r}")
    for figure_name, value in (values or {}).items():
        got = figures.get(figure_name)
        check(f"{name}: {figure_name} = {value:g}", got is not None and abs(got - value) <= TOLERANCE,
              f"read {got}")
    for figure_name in absent:
        check(f"{name}: no {figure_name}", figure_name not in figures, f"read {figures.get(figure_name)}")
    return result, figures


def tie(box):
    return [("Activ", box), ("pSD", box)]


def latchup_tests(folder):
    # tie 2 um wide along x = -2..0, N+ areas to its right
    left_tie = tie((-2, 0, 0, 10))

    path = draw(os.path.join(folder, "lub_21.gds"), left_tie + [("Activ", (19, 4, 21, 6))])
    result, _ = expect("LU.b 21 um", [path, "--check"], 1,
                       {"lub_distance_um": 21.0, "lub_margin_um": -1.0, "lub_nearest_distance_um": 19.0})
    location = LOCATION.search(result.stdout)
    check("LU.b 21 um: worst at x = 21", location is not None and abs(float(location.group(1)) - 21.0) <= 0.05,
          result.stdout)
    expect("LU.b 21 um without --check", [path], 0, {"lub_distance_um": 21.0})

    path = draw(os.path.join(folder, "lub_19.gds"), left_tie + [("Activ", (17, 4, 19, 6))])
    expect("LU.b 19 um", [path, "--check"], 0, {"lub_distance_um": 19.0, "lub_margin_um": 1.0})

    path = draw(os.path.join(folder, "lub_20.gds"), left_tie + [("Activ", (18, 4, 20, 6))])
    expect("LU.b at the limit", [path, "--check"], 0, {"lub_distance_um": 20.0, "lub_margin_um": 0.0})

    # far corner at (10.8, 14.4) from the tie's corner at the origin, 18 um on the diagonal
    path = draw(os.path.join(folder, "lub_diagonal.gds"), tie((-2, -2, 0, 0)) + [("Activ", (8.8, 12.4, 10.8, 14.4))])
    expect("LU.b diagonal", [path, "--check"], 0,
           {"lub_distance_um": 18.0, "lub_nearest_distance_um": (8.8 ** 2 + 12.4 ** 2) ** 0.5})

    path = draw(os.path.join(folder, "lub_nwell_nplus.gds"),
                left_tie + [("Activ", (17, 4, 19, 6)), ("Activ", (40, 4, 42, 6)), ("NWell", (38, 2, 44, 8))])
    expect("LU.b N+ in NWell left out", [path, "--check"], 0, {"lub_distance_um": 19.0, "lub_nplus_areas": 1})

    path = draw(os.path.join(folder, "lub_nsd_block.gds"),
                left_tie + [("Activ", (17, 4, 19, 6)), ("Activ", (40, 4, 42, 6)), ("nSD.block", (39, 3, 43, 7))])
    expect("LU.b nSD.block area left out", [path, "--check"], 0, {"lub_distance_um": 19.0})

    path = draw(os.path.join(folder, "lub_nwell_tie.gds"),
                left_tie + [("Activ", (19, 4, 21, 6)), ("NWell", (21.5, 2, 24, 8))] + tie((22, 4, 23, 6)))
    expect("LU.b pSD in NWell is no tie", [path, "--check"], 1, {"lub_distance_um": 21.0, "lub_tie_areas": 1})

    path = draw(os.path.join(folder, "lub_no_tie.gds"), [("Activ", (17, 4, 19, 6))])
    expect("LU.b N+ without a tie", [path], 2, absent=["lub_distance_um"])

    path = draw(os.path.join(folder, "lub_only_nwell_tie.gds"),
                [("Activ", (17, 4, 19, 6)), ("NWell", (21.5, 2, 24, 8))] + tie((22, 4, 23, 6)))
    expect("LU.b N+ with a tie in NWell only", [path], 2, absent=["lub_distance_um"])


# label, layer, space limit, width limit, run limit, width and length of the drawn lines
WIDE_CASES = [("m1_e", "Metal1", 0.22, 0.3, 1.0, 0.5, 3.0),
              ("m1_f", "Metal1", 0.6, 10.0, 10.0, 11.0, 20.0)]
for number in range(2, 6):
    WIDE_CASES.append((f"m{number}_e", f"Metal{number}", 0.24, 0.39, 1.0, 0.5, 3.0))
    WIDE_CASES.append((f"m{number}_f", f"Metal{number}", 0.6, 10.0, 10.0, 11.0, 20.0))
WIDE_CASES.append(("tm2_br", "TopMetal2", 5.0, 5.0, 50.0, 6.0, 60.0))


def two_lines(layer, width, length, space, run):
    # the upper line slides right until only `run` of it faces the lower one
    offset = length - run
    return [(layer, (0, 0, length, width)), (layer, (offset, width + space, offset + length, 2 * width + space))]


def wide_space_tests(folder):
    for label, layer, limit, width_limit, run_limit, width, length in WIDE_CASES:
        name = label.upper().replace("_", ".").replace("BR", "bR")
        under = round(limit - 0.02, 3)
        over = round(limit + 0.02, 3)

        def gds(case, boxes):
            return draw(os.path.join(folder, f"{label}_{case}.gds"), boxes)

        path = gds("under", two_lines(layer, width, length, under, length))
        expect(f"{name} space {under:g}", [path, "--check"], 1,
               {f"{label}_space_um": under, f"{label}_margin_um": -0.02, "wide_space_margin_um": -0.02})

        path = gds("at_limit", two_lines(layer, width, length, limit, length))
        expect(f"{name} space at the limit", [path, "--check"], 0,
               {f"{label}_space_um": limit, f"{label}_margin_um": 0.0})

        path = gds("over", two_lines(layer, width, length, over, length))
        expect(f"{name} space {over:g}", [path, "--check"], 0,
               {f"{label}_space_um": over, f"{label}_margin_um": 0.02, "wide_space_margin_um": 0.02})

        # lines exactly as wide as the limit are not wide
        path = gds("narrow", two_lines(layer, width_limit, length, under, length))
        expect(f"{name} narrow pair at {under:g}", [path, "--check"], 0, absent=[f"{label}_margin_um"])

        short = round(run_limit - 0.01, 3)
        path = gds("short_run", two_lines(layer, width, length, under, short))
        expect(f"{name} run {short:g}", [path, "--check"], 0, absent=[f"{label}_margin_um"])

        long = round(run_limit + 0.01, 3)
        path = gds("long_run", two_lines(layer, width, length, under, long))
        expect(f"{name} run {long:g}", [path, "--check"], 1, {f"{label}_margin_um": -0.02})


def input_tests(folder):
    expect("missing file", [os.path.join(folder, "missing.gds")], 2)

    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x00\x07" + bytes(range(256)) * 4)
    expect("garbled file", [garbled], 2)

    expect("no top cell", [draw(os.path.join(folder, "empty.gds"), [], top_names=())], 2)

    path = draw(os.path.join(folder, "two_tops.gds"), tie((-2, 0, 0, 10)) + [("Activ", (17, 4, 19, 6))],
                top_names=("LEFT", "RIGHT"))
    expect("two top cells", [path], 2)
    expect("two top cells, one named", [path, "RIGHT"], 0, {"lub_distance_um": 19.0})
    expect("unknown top cell", [path, "NOCELL"], 2)

    # a layer map without pSD
    layer_map = os.path.join(folder, "no_psd.lyp")
    entries = "".join(f"<properties><name>{layer}.drawing</name><source>{number}/{datatype}</source></properties>"
                      for layer, (number, datatype) in GDS.items() if layer not in ("pSD", "nSD.block"))
    with open(layer_map, "w") as stream:
        stream.write(f"<?xml version='1.0' encoding='UTF-8'?><layer-properties>{entries}</layer-properties>")
    path = draw(os.path.join(folder, "map_test.gds"), tie((-2, 0, 0, 10)) + [("Activ", (17, 4, 19, 6))])
    result, _ = expect("layer missing from the layer map", [path, "--layer-map", layer_map], 2)
    check("layer missing from the layer map: named", "pSD.drawing" in result.stderr, result.stderr.strip())


def main():
    with tempfile.TemporaryDirectory(prefix="rule_margins_") as folder:
        latchup_tests(folder)
        wide_space_tests(folder)
        input_tests(folder)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
