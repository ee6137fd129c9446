import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "rules" / "check.py"
LAYOUTS = Path(__file__).with_name("rules_layouts.py")

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

# violations per case, every rule not named must report none
EXPECTED = {
    "lu_tie_19": {},
    "lu_tie_21": {"LU.b": 1},
    "lu_diagonal_near": {},
    "lu_diagonal_far": {"LU.b": 1},
    "lu_inside_nwell": {},
    "lu_partly_far": {"LU.b": 1},
    "lu_butted": {"LU.b": 1},
    "lu_pmos_is_no_tie": {"LU.b": 1},
    "lu_no_tie": {"LU.b": 1},
    "lu_blocked": {},
    "lu_ring": {"LU.b": 1},
    "lu_hierarchy": {"LU.b": 1},

    "m1_gap_0p215": {"M1.e": 1},
    "m1_gap_0p22": {},
    "m1_gap_0p225": {},
    "m1_run_0p99": {},
    "m1_run_1p01": {"M1.e": 1},
    "m1_width_0p295": {},
    "m1_width_0p3": {},
    "m1_width_0p305": {"M1.e": 1},
    "m1_width_0p35_gap_0p23": {},
    "m1_both_wide": {"M1.e": 1},
    "m1_drawn_in_pieces": {"M1.e": 1},
    "m1_notch": {},
    "m1_pin_and_text": {},
    "m1_shielded": {"M1.f": 1},
    "m1_wide_gap_0p595": {"M1.f": 1},
    "m1_wide_gap_0p605": {},

    "m2_gap_0p235": {"M2.e": 1},
    "m2_gap_0p245": {},
    "m3_gap_0p235": {"M3.e": 1},
    "m3_gap_0p245": {},
    "m4_gap_0p235": {"M4.e": 1},
    "m4_gap_0p245": {},
    "m5_gap_0p235": {"M5.e": 1},
    "m5_gap_0p245": {},
    "m2_width_0p35_gap_0p23": {},
    "m2_width_0p5_gap_0p23": {"M2.e": 1},
    "m2_run_0p99": {},
    "m2_run_1p01": {"M2.e": 1},
    "m2_width_0p385": {},
    "m2_width_0p395": {"M2.e": 1},

    "m3_wide_and_narrow_classes": {"M3.e": 1, "M3.f": 2},
    "m4_wide_gap_0p595": {"M4.f": 1},
    "m4_wide_gap_0p605": {},
    "m4_wide_run_9p99": {},
    "m4_wide_run_10p01": {"M4.f": 1},
    "m4_wide_width_9p99": {},
    "m4_wide_width_10": {},
    "m4_wide_width_10p01": {"M4.f": 1},

    "tm2_gap_4p995": {"TM2.bR": 1},
    "tm2_gap_5": {},
    "tm2_gap_5p005": {},
    "tm2_run_49p99": {},
    "tm2_run_50p01": {"TM2.bR": 1},
    "tm2_width_5": {},
    "tm2_width_5p01": {"TM2.bR": 1},
    "tm1_gap_4p995": {},

    "empty_top": {},
}

# marker boxes in um, as printed
BOXES = {
    "lu_partly_far": ("LU.b", ["21.000,0.000 31.000,1.000"]),
    "lu_butted": ("LU.b", ["21.000,0.000 40.000,1.000"]),
    "lu_ring": ("LU.b", ["49.000,49.000 51.000,51.000"]),
    "lu_hierarchy": ("LU.b", ["28.000,0.000 30.000,0.500"]),
    "m1_gap_0p215": ("M1.e", ["0.500,1.000 0.715,6.000"]),
    "m1_run_1p01": ("M1.e", ["0.500,1.000 0.700,2.010"]),
    "m1_shielded": ("M1.f", ["11.000,1.000 11.250,21.000"]),
    "m3_wide_and_narrow_classes": ("M3.f", ["-0.200,1.000 0.000,13.000",
                                            "11.000,1.000 11.500,13.000"]),
    "tm2_gap_4p995": ("TM2.bR", ["5.500,1.000 10.495,56.000"]),
}

RULE_LINE = re.compile(r"^(\S+)\s+(\d+)\s{2}\S")
BOX_LINE = re.compile(r"^\s+box (\S+ \S+) um$")


@pytest.fixture(scope="session")
def python():
    python = os.environ.get("PYTHON_EXE") or sys.executable
    try:
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
        usable = probe.returncode == 0
    except OSError:
        usable = False
    if not usable:
        pytest.fail(f"{python} cannot import klayout.db; set PYTHON_EXE to a Python with "
                    f"the klayout module", pytrace=False)
    return python


@pytest.fixture(scope="session")
def layouts(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_layouts")
    subprocess.run([python, str(LAYOUTS), str(folder)], check=True)
    return folder


def run_check(python, *arguments):
    return subprocess.run([python, str(CHECK), *map(str, arguments)],
                          capture_output=True, text=True)


def parse(output):
    counts, boxes, rule = {}, {}, None
    for line in output.splitlines():
        match = RULE_LINE.match(line)
        if match and match.group(1) in RULES:
            rule = match.group(1)
            assert rule not in counts, f"{rule} reported twice"
            counts[rule] = int(match.group(2))
            boxes[rule] = []
            continue
        match = BOX_LINE.match(line)
        if match:
            boxes[rule].append(match.group(1))
    return counts, boxes


# rule cases

def test_every_layout_has_a_verdict(layouts):
    written = {path.stem for path in layouts.glob("*.gds")}
    assert written - {"two_tops", "no_cells"} == set(EXPECTED)


@pytest.mark.parametrize("name", EXPECTED)
def test_counts(python, layouts, name):
    done = run_check(python, layouts / f"{name}.gds")
    counts, boxes = parse(done.stdout)
    expected = {rule: EXPECTED[name].get(rule, 0) for rule in RULES}
    assert counts == expected, done.stdout + done.stderr
    for rule, count in counts.items():
        assert len(boxes[rule]) == count
    assert done.returncode == (1 if EXPECTED[name] else 0), done.stdout + done.stderr


@pytest.mark.parametrize("name", BOXES)
def test_marker_boxes(python, layouts, name):
    rule, expected = BOXES[name]
    _, boxes = parse(run_check(python, layouts / f"{name}.gds").stdout)
    assert boxes[rule] == expected


def test_layers_are_merged(python, layouts):
    done = run_check(python, layouts / "m1_drawn_in_pieces.gds")
    assert "(Metal1 2 shapes)" in done.stdout


def test_empty_layers_report_zero_shapes(python, layouts):
    done = run_check(python, layouts / "empty_top.gds")
    assert done.returncode == 0
    assert "(N+ 0 shapes, ties 0 shapes)" in done.stdout
    assert "(TopMetal2 0 shapes)" in done.stdout


# files that cannot be checked

def test_missing_file(python, tmp_path):
    done = run_check(python, tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr
    assert not RULE_LINE.search(done.stdout)


def test_text_file(python, tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("this is not a layout\n")
    done = run_check(python, path)
    assert done.returncode == 2
    assert "cannot be read" in done.stderr


def test_random_bytes(python, tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(bytes((index * 151 + 7) % 256 for index in range(4096)))
    assert run_check(python, path).returncode == 2


def test_truncated_gds(python, layouts, tmp_path):
    whole = (layouts / "lu_tie_21.gds").read_bytes()
    for cut in (len(whole) // 2, len(whole) - 4):
        path = tmp_path / f"cut_{cut}.gds"
        path.write_bytes(whole[:cut])
        done = run_check(python, path)
        assert done.returncode == 2, done.stdout
        assert "ENDLIB" in done.stderr


def test_no_cells(python, layouts):
    done = run_check(python, layouts / "no_cells.gds")
    assert done.returncode == 2
    assert "no top cell" in done.stderr


def test_two_top_cells_need_a_choice(python, layouts):
    done = run_check(python, layouts / "two_tops.gds")
    assert done.returncode == 2
    assert "SPARE, TOP" in done.stderr


def test_top_cell_choice(python, layouts):
    path = layouts / "two_tops.gds"
    assert run_check(python, path, "--top", "TOP").returncode == 0
    done = run_check(python, path, "--top", "SPARE")
    assert done.returncode == 1
    assert parse(done.stdout)[0]["LU.b"] == 1
    assert run_check(python, path, "--top", "nosuchcell").returncode == 2


# layer map against the kit

def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set", pytrace=False)
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            table[name] = source
    return table


def test_layer_map_matches_kit(python):
    done = run_check(python, "--layers")
    assert done.returncode == 0
    ours = dict(line.split() for line in done.stdout.splitlines())
    kit = kit_layers()
    assert len(ours) == 25
    for name, source in ours.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert kit[kit_name] == source, name
