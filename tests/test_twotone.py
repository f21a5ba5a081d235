# ============================================================================
# test_twotone.py  --  tone levels and level records of the transistor two-tone
# ============================================================================

import pytest

from meas import intercept
from model import bench, twotone


# ----------------------------------------------------------------------------
# Tone levels
# ----------------------------------------------------------------------------

def test_tone_emf_matches_the_model_bench_at_minus_30_dbm():
    assert twotone.tone_emf(-30.0) == pytest.approx(bench.TWO_EMF, rel=1e-12)


@pytest.mark.parametrize("dbm", twotone.LEVELS_DBM)
def test_tone_emf_is_the_available_power_it_names(dbm):
    assert intercept.available_dbm(twotone.tone_emf(dbm), bench.RS) == pytest.approx(dbm, abs=1e-9)


def test_each_level_has_a_folder_of_its_own():
    names = [twotone.level_name(dbm) for dbm in twotone.LEVELS_DBM]
    assert len(set(names)) == len(names)
    assert twotone.level_name(-27.5) == "tones_27.5dBm"


def test_the_deck_carries_the_level():
    deck = twotone.deck("header.spice", "cells.spice", -40.0)
    emf = f"{twotone.tone_emf(-40.0):g}"
    assert deck.count(f"sin(0 {emf} ") == 2


# ----------------------------------------------------------------------------
# Level records
# ----------------------------------------------------------------------------

def write_levels(folder, corner, rows):
    path = folder / "spec" / "twotone" / corner / twotone.LEVELS
    path.parent.mkdir(parents=True)
    path.write_text("tone_dbm,lower_dbm,upper_dbm\n" + "".join(f"{row}\n" for row in rows))


def test_levels_take_the_worse_product_in_either_order(tmp_path):
    rows = [f"{dbm:g},{-9.0 - index:.4f},{-8.0 - index:.4f}" if index % 2 else
            f"{dbm:g},{-8.0 - index:.4f},{-9.0 - index:.4f}"
            for index, dbm in enumerate(twotone.LEVELS_DBM)]
    write_levels(tmp_path, "ss_cold", rows)
    found = twotone.levels(tmp_path, "ss_cold")
    assert found == pytest.approx([-9.0 - index for index in range(len(twotone.LEVELS_DBM))])


def test_levels_refuse_a_missing_level(tmp_path):
    rows = [f"{dbm:g},-9.0,-8.0" for dbm in twotone.LEVELS_DBM[:-1]]
    write_levels(tmp_path, "tt", rows)
    with pytest.raises(RuntimeError, match="holds levels"):
        twotone.levels(tmp_path, "tt")


def test_levels_refuse_a_missing_record(tmp_path):
    with pytest.raises(RuntimeError, match="was not written"):
        twotone.levels(tmp_path, "tt")


def test_levels_refuse_a_garbled_value(tmp_path):
    rows = [f"{dbm:g},-9.0,-8.0" for dbm in twotone.LEVELS_DBM]
    rows[2] = "-30,nine,-8.0"
    write_levels(tmp_path, "tt", rows)
    with pytest.raises(ValueError):
        twotone.levels(tmp_path, "tt")
