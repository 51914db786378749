import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def write(tmp_path, *shapes):
    cell = gdstk.Cell("probe")
    for layer, corner, size in shapes:
        cell.add(gdstk.rectangle(corner, (corner[0] + size[0], corner[1] + size[1]),
                                 layer=layer[0], datatype=layer[1]))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "probe.gds"
    library.write_gds(str(path))
    return path


def pair(layer, width, length, gap):
    return [(layer, (0, 0), (width, length)), (layer, (width + gap, 0), (width, length))]


def tie_and_nplus(distance):
    # a ptap at the origin and a 1 um N+ square whose far side is distance from it
    return [((1, 0), (0, 0), (1, 1)), ((14, 0), (-0.1, -0.1), (1.2, 1.2)),
            ((6, 0), (0.42, 0.42), (0.16, 0.16)), ((8, 0), (0.3, 0.3), (0.4, 0.4)),
            ((1, 0), (distance, 0), (1, 1))]


@pytest.mark.parametrize("shapes, passes, rule", [
    (tie_and_nplus(25.0), False, "LU.b"),
    (tie_and_nplus(15.0), True, "LU.b"),
    (pair((8, 0), 0.5, 2.0, 0.2), False, "M1.e"),
    (pair((8, 0), 0.5, 2.0, 0.25), True, "M1.e"),
    (pair((10, 0), 0.5, 2.0, 0.23), False, "M2.e"),
    (pair((10, 0), 0.5, 2.0, 0.25), True, "M2.e"),
    (pair((30, 0), 11.0, 11.0, 0.5), False, "M3.f"),
    (pair((30, 0), 11.0, 11.0, 0.7), True, "M3.f"),
    (pair((134, 0), 8.0, 60.0, 4.0), False, "TM2.bR"),
    (pair((134, 0), 8.0, 60.0, 5.5), True, "TM2.bR"),
])
def test_rule(tmp_path, capsys, shapes, passes, rule):
    path = write(tmp_path, *shapes)
    assert (rules.main([str(path)]) == 0) == passes
    lines = [line for line in capsys.readouterr().out.splitlines() if line.strip().startswith(rule)]
    assert len(lines) == 1 and lines[0].endswith("ok" if passes else "BROKEN")
    assert "no wide line" not in lines[0] and "no N+" not in lines[0]


def test_farthest_point(tmp_path, capsys):
    rules.main([str(write(tmp_path, *tie_and_nplus(15.0)))])
    assert "farthest point 15.00 um" in capsys.readouterr().out


def test_missing_file(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_empty_cell(tmp_path):
    assert rules.main([str(write(tmp_path))]) != 0
