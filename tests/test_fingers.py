import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import fingers

# three fingers of one device in Magic's form, the middle one turned end for end, a finger of
# another length, a finger with a zero source area, a shorted dummy, and a wiring capacitor
MAGIC = """* core, extracted by Magic
.subckt core a b
X0 a g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X1 s g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=5u w=1u l=0.5u pre_layout=0
X2 a g s vss sg13_hv_nmos ad=2p pd=6u as=3p ps=9u w=1u l=0.5u pre_layout=0
X3 a g s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X5 a g s vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X4 t t t t sg13_hv_pmos ad=1p pd=4u as=0 ps=0 w=1u l=0.5u pre_layout=0
Cw0 a s 1.5e-15
.ends core
"""


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_become_one_device_with_their_total_junctions(tmp_path):
    source, target = tmp_path / "core.spice", tmp_path / "out" / "core.spice"
    source.write_text(MAGIC)
    fingers.main(source, target)
    lines = target.read_text().splitlines()
    assert "6 fingers in 4 devices, 2 of them kept as drawn" in lines[1]
    merged = [line for line in lines if line.startswith("XF")]
    assert len(merged) == 2
    three = parameters(next(line for line in merged if "l=0.5u" in line))
    # net a is the drain of X0 and X2 and the source of X1: (1 + 1 + 2) / 3 pF
    assert three["m"] == "3"
    assert float(three["ad"]) == pytest.approx(4e-12 / 3)
    assert float(three["as"]) == pytest.approx(8e-12 / 3)
    assert float(three["pd"]) == pytest.approx(15e-6 / 3)
    assert float(three["ps"]) == pytest.approx(23e-6 / 3)
    assert "X5 a g s vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0" in lines
    assert "X4 t t t t sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=1u l=0.5u pre_layout=0" in lines
    assert "Cw0 a s 1.5e-15" in lines
    assert lines[-1] == ".ends core"


# each text is refused with the message given
BAD = {
    "no transistor": (".subckt core a b\nCw0 a b 1f\n.ends core\n", "no kit transistor"),
    "no .ends": (MAGIC.replace(".ends core\n", ""), "not closed by .ends"),
    "a parameter twice": (MAGIC.replace("ad=3p pd=8u", "ad=3p pd=8u pd=4u"), "twice"),
    "no number": (MAGIC.replace("ad=2p", "ad=2q"), "can't read"),
}


@pytest.mark.parametrize("text, message", BAD.values(), ids=BAD.keys())
def test_a_bad_extraction_is_refused(tmp_path, text, message):
    source = tmp_path / "core.spice"
    source.write_text(text)
    with pytest.raises(SystemExit, match=message):
        fingers.main(source, tmp_path / "out.spice")


def test_a_missing_extraction_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        fingers.main(tmp_path / "core.spice", tmp_path / "out.spice")
