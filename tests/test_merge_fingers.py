import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", "tools/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASES = Path("tests/cases/merge")


def capacitors(text):
    return sorted(line for line in text.splitlines() if re.match(r"C\w* ", line))


def test_known_netlist_gives_the_known_merged_one(tmp_path):
    target = tmp_path / "pair.spice"
    assert merge_fingers.main([str(CASES / "pair.spice"), str(target)]) == 0
    assert target.read_text() == (CASES / "pair_merged.spice").read_text()


def test_every_capacitance_is_kept():
    source = (CASES / "pair.spice").read_text()
    assert capacitors(merge_fingers.merge(source)) == capacitors(source)


def test_flipped_fingers_add_their_areas_on_the_right_side():
    text = """* two, extracted by Magic
.subckt two a b g s
X0 a g b s sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=1u
X1 b g a s sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=1u
.ends two
"""
    line = next(line for line in merge_fingers.merge(text).splitlines() if line.startswith("X0"))
    assert "w=2u" in line and "ng=2" in line
    assert "ad=2p" in line and "as=4p" in line and "pd=8u" in line and "ps=12u" in line


def test_garbled_netlist_fails(tmp_path, capsys):
    assert merge_fingers.main([str(CASES / "garbled.spice"), str(tmp_path / "out.spice")]) == 1
    assert "four nets" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nX0 a b c d sg13_lv_nmos w=1u l=1u\n",
    ".subckt a x\n.subckt b y\n.ends b\n",
    ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u l=1u ad=lots\n.ends a\n",
    ".subckt a d g s b\nX0 d g s b sg13_lv_nmos l=1u\n.ends a\n",
    ".subckt a d g s b\nR0 d s 1k\n.ends a\n",
])
def test_unreadable_netlists_raise(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)
