# ------------------------------------------------------------------------------------------------------------
# test_wide_spacing.py   The space beside wide lines (layout/wide_spacing.py), on shapes drawn here in nm
# ------------------------------------------------------------------------------------------------------------
import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
from wide_spacing import check, misses  # noqa: E402

# M1.e in nm: wider than 300, over more than 1000, at least 220
WIDTH, RUN, SPACE = 300, 1000, 220


def bar_and_strip(gap, bar_width=400, height=3000, joined=True):
    """A bar beside a 160 nm strip, gap apart, joined at the bottom by a strap (one shape) or apart."""
    boxes = [db.Box(0, 0, bar_width, height), db.Box(bar_width + gap, 0, bar_width + gap + 160, height)]
    if joined:
        boxes.append(db.Box(0, -400, bar_width + gap + 160, 0))
    return db.Region(boxes)


def test_a_notch_inside_one_shape_is_a_miss():
    assert len(misses(bar_and_strip(200), WIDTH, RUN, SPACE)) == 1


def test_two_shapes_too_close_are_a_miss():
    assert len(misses(bar_and_strip(200, joined=False), WIDTH, RUN, SPACE)) == 1


def test_the_rule_space_itself_passes():
    assert misses(bar_and_strip(220), WIDTH, RUN, SPACE) == []
    assert misses(bar_and_strip(240), WIDTH, RUN, SPACE) == []


def test_a_line_of_the_rule_width_is_not_wide():
    assert misses(bar_and_strip(200, bar_width=300), WIDTH, RUN, SPACE) == []


def test_a_short_run_passes():
    assert misses(bar_and_strip(200, height=900), WIDTH, RUN, SPACE) == []


def test_narrow_lines_close_together_pass():
    strips = db.Region([db.Box(0, 0, 160, 3000), db.Box(360, 0, 520, 3000), db.Box(0, -400, 520, 0)])
    assert misses(strips, WIDTH, RUN, SPACE) == []


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(str(tmp_path / "none.gds"))


def test_a_layout_without_one_of_the_metals_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("detector")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "metal1_only.gds")
    layout.write(path)
    with pytest.raises(ValueError):
        check(path)
