# ==================================================================================================
# test_crossings_table.py: the crossings' tables on a written campaign
# ==================================================================================================
"""The crossings' tables (measure/crossings_table.py) on a campaign folder written for the test."""

import os

from measure import crossings_table as ct

CASE = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def rows(text):
    return {r.split("|")[1].strip(): [c.strip() for c in r.split("|")[2:-1]] for r in text.splitlines()
            if r.startswith("| ") and not r.startswith("| corner")}


def test_figures_and_verdict():
    t = rows(ct.table(CASE, "cint"))
    assert t["ss_cold"][0] == "ok (exit 0)"
    assert t["ss_cold"][1] == "-0.50 to -0.40"           # mains' lag
    assert t["ss_cold"][3] == "0.3"                      # worst |xgain_err_pct|, from section 2
    assert t["ff_hot_lowv"][0] == "not run"              # no result: printed, not left out


def test_repeated_figure_and_missed_row():
    t = rows(ct.table(CASE, "section"))
    assert t["ss_cold"][0].startswith("missed (exit 1); section_centre_frequency missed")
    assert t["ss_cold"][1] == "1.45, 1.46"               # centre_mhz printed for I, then Q
    assert t["ss_cold"][4] == "(no xy_peak_db_kq)"       # a missing figure is named
