"""Milestone 1's table confirmed from hand analysis (flow/confirm.py, reports/spec.md): the agreement
gate (the brief's factor of 2, 6 dB) just past its limits on both sides, the margin's sense, the
verdict, and every binding row confirmed on the run's measurements."""
import os

import pytest

import confirm
import spec

BINDING = [r.id for r in spec.rows() if r.binding]


def row(unit="deg", kind="max", limit=3.0):
    return spec.Row("x", "binding", "q", limit, limit, kind, unit, "b", "p", "", "gilbert_pd")


@pytest.mark.parametrize("sim,ok", [(1.999, True), (2.001, False), (0.5001, True), (0.4999, False), (1.0, True),
                                    (-1.0, False), (0.0, False)])
def test_agreement_within_a_factor_of_two(sim, ok):
    assert confirm.agree(row(), 1.0, sim) is ok
    assert confirm.agree(row(), -1.0, -sim) is ok            # the sign must agree, not only the size


@pytest.mark.parametrize("sim,ok", [(35.99, True), (36.01, False), (24.01, True), (23.99, False)])
def test_agreement_in_db_within_6_db(sim, ok):
    assert confirm.agree(row("dB", "min", 24.0), 30.0, sim) is ok


def test_agreement_needs_both_figures():
    assert not confirm.agree(row(), None, 1.0) and not confirm.agree(row(), 1.0, None)


def test_margin_sense():
    assert confirm.margin(row(kind="max", limit=3.0), 2.0) == pytest.approx(1.0)
    assert confirm.margin(row(kind="max", limit=3.0), 4.0) == pytest.approx(-1.0)
    assert confirm.margin(row("dB", "min", 24.0), 30.0) == pytest.approx(6.0)
    assert confirm.margin(row("dB", "min", 24.0), 20.0) == pytest.approx(-4.0)


def test_the_gate_values_are_the_briefs_bound():
    assert (confirm.AGREE_FACTOR, confirm.AGREE_DB) == (2.0, 6.0)


def test_every_binding_row_is_confirmed_by_its_hand_or_stands_unmet(measurements):
    """Each binding row has a hand prediction from its block's hand law at the worst corner that
    agrees with the schematic's worst within a factor of 2. A row the design meets is confirmed
    (the hand meets the limit too); a row it misses is not, stands in the unmet ledger, and its hand
    sees the miss as well (pd_offset at the top of the working range): the table is not confirmed
    while the ledger holds build:table_confirmed."""
    tab = confirm.table(measurements)
    assert set(tab) == set(BINDING)
    ledger = spec.ledger()
    for rid, e in tab.items():
        assert e["hand"] is not None, rid
        assert e["agrees"], (rid, e["hand"], e["sch"])
        if e["status"] == "met":
            assert e["hand_meets"], (rid, e["hand"])
            assert e["confirmed"], rid
        else:
            assert not e["confirmed"] and rid in ledger, rid
            assert not e["hand_meets"], (rid, e["hand"])
    assert all(e["confirmed"] for e in tab.values()) == ("build:table_confirmed" not in ledger)


def test_a_hand_that_misses_the_limit_confirms_nothing(measurements, monkeypatch):
    real = confirm.row_hand

    def off(meas, r):
        h = real(meas, r)
        return dict(h, value=h["value"] * (0.1 if r.kind == "min" else 10.0)) if r.id == "pd_offset" or r.id == "mod_feedthrough" else h
    monkeypatch.setattr(confirm, "row_hand", off)
    tab = confirm.table(measurements)
    assert not tab["pd_offset"]["confirmed"] and not tab["pd_offset"]["hand_meets"]
    assert not tab["mod_feedthrough"]["confirmed"]
    assert tab["core_current"]["confirmed"]


def test_a_hand_off_by_more_than_2x_is_not_confirmed(measurements, monkeypatch):
    real = confirm.row_hand

    def small(meas, r):
        h = real(meas, r)
        return dict(h, value=h["value"] / 2.2) if r.id == "core_current" else h
    monkeypatch.setattr(confirm, "row_hand", small)
    e = confirm.table(measurements)["core_current"]
    assert e["hand_meets"] and not e["agrees"] and not e["confirmed"]


def test_monte_carlo_column_is_the_worst_sample_of_each_row(measurements):
    """The Monte Carlo column holds a figure for every binding row (each has a Monte Carlo bench at
    tt in CI and three corners in the full form), never better than the row's schematic worst."""
    for rid, e in confirm.table(measurements).items():
        r = e["row"]
        assert e["mc"] is not None, rid
        assert (e["mc"] <= e["sch"] + 1e-12) if r.kind == "max" else (e["mc"] >= e["sch"] - 1e-12), rid


def test_spec_report_lists_every_row(measurements, tmp_path):
    path = confirm.write(measurements, "ci", str(tmp_path))
    text = open(path).read()
    for r in spec.rows():
        assert f"| {r.id} |" in text, r.id
    tab = confirm.table(measurements)
    assert text.count("| confirmed |") == sum(e["confirmed"] for e in tab.values())
    assert text.count("| NOT confirmed: ") == sum(not e["confirmed"] for e in tab.values())
