"""Own layout rule scripts on small drawn cases with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

WIDE_SPACE = {
    "m1_wide_pass": [],
    "m1_wide_close": ["M1.e"],
    "m1_width_at_limit": [],
    "m1_run_at_limit": [],
    "m1_run_past_limit": ["M1.e"],
    "m1_very_wide_close": ["M1.f"],
    "m1_very_wide_pass": [],
    "m1_very_wide_width_at_limit": [],
    "m1_very_wide_run_at_limit": [],
    "m2_wide_close": ["M2.e"],
    "m2_wide_pass": [],
    "m2_width_at_limit": [],
    "m5_very_wide_close": ["M5.f"],
    "tm2_wide_close": ["TM2.bR"],
    "tm2_wide_pass": [],
    "tm2_width_at_limit": [],
    "tm2_run_at_limit": [],
}
LATCHUP = {
    "tie_near": [],
    "tie_far": ["LU.b"],
    "tie_partly_far": ["LU.b"],
    "tie_far_in_nwell": [],
    "tie_missing": ["LU.b"],
}


def draw(case, folder):
    """Write a case's boxes (layer name and corners in um) to a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case)
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *corners = line.split()
        left, bottom, right, top_edge = (round(float(value) * 1000) for value in corners)
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, top_edge))
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


def run(script, *args):
    print(f"running {script} {' '.join(str(arg) for arg in args)}")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, args)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def rules_found(text, name):
    return sorted(line.split()[1] for line in text.splitlines()
                  if line.startswith(f"{name}: ") and " violation at " in line)


@pytest.mark.parametrize("case", sorted(WIDE_SPACE))
def test_wide_space_cases(tmp_path, case):
    status, text = run("check_wide_space.py", draw(case, tmp_path))
    assert rules_found(text, "check_wide_space") == WIDE_SPACE[case], text
    assert status == (1 if WIDE_SPACE[case] else 0), text
    assert f"{len(WIDE_SPACE[case])} violation(s)" in text


@pytest.mark.parametrize("case", sorted(LATCHUP))
def test_latchup_cases(tmp_path, case):
    status, text = run("check_latchup.py", draw(case, tmp_path))
    assert rules_found(text, "check_latchup") == LATCHUP[case], text
    assert status == (1 if LATCHUP[case] else 0), text


def test_wide_space_place(tmp_path):
    _, text = run("check_wide_space.py", draw("m1_wide_close", tmp_path))
    assert "M1.e violation at (0.310, 0.000) to (0.520, 5.000) um" in text


def test_latchup_place(tmp_path):
    # Only the part of the strip beyond the reach is reported
    _, text = run("check_latchup.py", draw("tie_partly_far", tmp_path))
    line = next(line for line in text.splitlines() if "LU.b violation" in line)
    left = float(line.split("at (")[1].split(",")[0])
    assert 20.9 < left < 21.1, line
    assert "to (41.000, 1.000) um" in line


def test_other_rules_see_no_metal(tmp_path):
    status, text = run("check_latchup.py", draw("m1_wide_close", tmp_path))
    assert status == 0 and "0 violation(s)" in text


@pytest.mark.parametrize("script", ["check_latchup.py", "check_wide_space.py"])
def test_missing_gds_fails(tmp_path, script):
    status, text = run(script, tmp_path / "absent.gds")
    assert status == 2 and "no GDS" in text


@pytest.mark.parametrize("script", ["check_latchup.py", "check_wide_space.py"])
def test_unreadable_gds_fails(tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\x00\x01\x02" * 10)
    status, text = run(script, path)
    assert status == 2 and "cannot read" in text


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    status, text = run("check_wide_space.py", path)
    assert status == 2 and "2 top cells" in text
    status, text = run("check_wide_space.py", path, "--cell", "two")
    assert status == 0
