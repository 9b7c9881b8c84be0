# ------------------------------------------------------------------------------------------------------------
# test_extracted.py   The project's extracted detector netlist
# ------------------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
from extracted import with_selft  # noqa: E402

MAGIC = ["* detector, extracted by Magic",
         ".subckt detector vcc vss",
         "X1 a b c vss npn13g2 nx=1",
         "X2 d g s vss sg13_lv_nmos w=1u l=0.13u",
         "X3 vss vss vss vss NPN13G2 nx=1",
         "C1 a vss 1.5f",
         ".ends detector"]


def test_every_hbt_gets_selft_and_nothing_else_changes():
    lines, hbt = with_selft(MAGIC)
    assert hbt == 2
    assert lines[2] == MAGIC[2] + " selft=0"
    assert lines[4] == MAGIC[4] + " selft=0"
    assert [line for index, line in enumerate(lines) if index not in (2, 4)] == \
           [line for index, line in enumerate(MAGIC) if index not in (2, 4)]


def test_a_netlist_not_from_magic_fails():
    with pytest.raises(ValueError):
        with_selft(["* detector, extracted by the project"] + MAGIC[1:])


def test_a_netlist_without_hbts_fails():
    with pytest.raises(ValueError):
        with_selft(MAGIC[:2] + MAGIC[3:4] + MAGIC[5:])


def test_an_hbt_with_its_own_selft_fails():
    with pytest.raises(ValueError):
        with_selft(MAGIC[:2] + ["X1 a b c vss npn13g2 nx=1 selft=1"] + MAGIC[3:])


def test_empty_input_fails():
    with pytest.raises(ValueError):
        with_selft([])
