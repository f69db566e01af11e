import pytest

from denvmod import wired

SCHEMATIC = """.subckt vga in out vss
m1 out in vss vss nmos
.ends vga
"""


def test_loads_go_before_ends():
    text = wired.add_loads(SCHEMATIC, "* note\ncw_out out vss 8f\n", "vga")
    lines = text.splitlines()
    assert lines.index("cw_out out vss 8f") < lines.index(".ends vga")
    assert lines.index("cw_out out vss 8f") > lines.index("m1 out in vss vss nmos")


def test_other_cell_fails():
    with pytest.raises(wired.WiredError, match="no .ends ppf"):
        wired.add_loads(SCHEMATIC, "cw_out out vss 8f\n", "ppf")


def test_garbled_line_fails():
    with pytest.raises(wired.WiredError, match="not a capacitor"):
        wired.add_loads(SCHEMATIC, "rw_out out vss 8\n", "vga")


def test_empty_loads_fail():
    with pytest.raises(wired.WiredError, match="no wire loads"):
        wired.add_loads(SCHEMATIC, "* nothing\n", "vga")
