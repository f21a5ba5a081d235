# ============================================================================
# test_macro_corners.py  --  five-corner record of the whole macro
# ============================================================================

import tomllib

import pytest

from tools import macro_corners as mc

BASE = mc.CONFIG.read_text()


def test_config_gets_every_corner_and_the_view():
    corners = mc.corners_of_limits()
    for view, (parasitics, words) in mc.VIEWS.items():
        data = tomllib.loads(mc.config_text(BASE, corners, parasitics))
        assert sorted(c["name"] for c in data["corner"]) == sorted(c["name"] for c in corners)
        assert [cell["parasitics"] for cell in data["cell"]] == [parasitics]


def test_config_without_rc_cell_fails():
    with pytest.raises(mc.RunError):
        mc.config_text(BASE.replace('parasitics = "rc"', 'parasitics = "c"'), mc.corners_of_limits(), "c")


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join("%s,tt,%s,dB,layout\n" % r for r in rows))
    return path


def test_figures_take_the_worst_of_each_row(tmp_path):
    rows = [("macro_gain", 13.5), ("macro_gain", 14.0), ("macro_s11", -9.5), ("macro_s11", -8.0),
            ("macro_nf", 2.7), ("macro_nf", 2.9), ("macro_stability", 4.0), ("macro_stability", 3.0)]
    for order in (rows, rows[::-1]):
        values = mc.read_values(write(tmp_path / "values.csv", order))
        found = mc.figures(values, "macro_")
        assert found == {"gain_least": 13.5, "gain_greatest": 14.0, "s11": -8.0, "nf": 2.9, "k": 3.0}


def test_missing_row_fails(tmp_path):
    values = mc.read_values(write(tmp_path / "values.csv", [("macro_gain", 13.5)]))
    with pytest.raises(mc.RunError):
        mc.figures(values, "macro_")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(mc.RunError):
        mc.read_values(write(tmp_path / "values.csv", [("macro_nf", "n/a")]))
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(mc.RunError):
        mc.read_values(tmp_path / "bad.csv")
    with pytest.raises(mc.RunError):
        mc.read_values(tmp_path / "absent.csv")


def test_costs_against_the_budgets():
    c = {"gain_least": 14.5, "nf": 2.4, "s11": -10.0}
    near = {"gain_least": 14.1, "nf": 2.55, "s11": -9.8}
    far = {"gain_least": 13.5, "nf": 2.7, "s11": -9.5}
    cost, missed = mc.costs(near, c, "ss_hot")
    assert cost == pytest.approx({"nf": 0.15, "gain": 0.4, "s11": 0.2})
    assert missed == []
    assert mc.costs(far, c, "ss_hot")[1] == ["NF", "gain", "S11"]
    # S11 is budgeted at the slow corners only
    assert mc.costs(far, c, "tt")[1] == ["NF", "gain"]
