import subprocess
import sys
from pathlib import Path

import pytest

from omegapole.netcap import NetcapError, net_load, read_capacitors

CASES = Path(__file__).parent / "cases" / "netcap"


def load(case, net, ignore_case=False):
    capacitors, words = read_capacitors((CASES / (case + ".spice")).read_text())
    return net_load(capacitors, words, net, ignore_case)


def femto(ranked):
    return [(other, round(value * 1e15, 6)) for other, value in ranked]


def run(*args):
    return subprocess.run([sys.executable, "-m", "omegapole.netcap", *map(str, args)], capture_output=True, text=True)


# SUMS
def test_sum_takes_the_net_on_either_side():
    name, total, ranked = load("small", "A")
    assert name == "A"
    assert total == pytest.approx(11.5e-15)
    assert femto(ranked) == [("VSS", 8.0), ("B", 2.0), ("g", 1.5)]


def test_other_nets_add_up():
    assert load("small", "B")[1] == pytest.approx(3e-15)
    assert load("small", "g")[1] == pytest.approx(2.5e-15)
    assert femto(load("small", "VSS")[2]) == [("A", 8.0), ("n1", 0.25)]


def test_only_wiring_capacitors_count():
    assert load("small", "A")[1] < 1e-12


# RANKING
@pytest.mark.parametrize("case", ["ranked_up", "ranked_down"])
def test_contributors_are_ranked_largest_first(case):
    name, total, ranked = load(case, "P")
    assert total == pytest.approx(10e-15)
    assert femto(ranked) == [("T", 4.0), ("S", 3.0), ("R", 2.0), ("Q", 1.0)]


@pytest.mark.parametrize("case", ["ranked_up", "ranked_down"])
def test_table_shows_the_largest_three(case):
    result = run(CASES / (case + ".spice"), "P")
    assert result.returncode == 0
    row = result.stdout.splitlines()[1].split()
    assert row == ["P", "10.00", "T", "4.00", "S", "3.00", "R", "2.00"]


# NAMES
def test_names_match_exactly_unless_told():
    assert load("case", "fb")[1] == pytest.approx(2e-15)
    with pytest.raises(NetcapError):
        load("case", "EAO")
    assert load("case", "EAO", ignore_case=True)[0] == "eao"
    with pytest.raises(NetcapError):
        load("case", "Fb", ignore_case=True)


def test_command_prints_every_net_in_order():
    result = run(CASES / "small.spice", "g", "A")
    assert result.returncode == 0
    assert [line.split()[:2] for line in result.stdout.splitlines()[1:]] == [["g", "2.50"], ["A", "11.50"]]


# FAILURES
@pytest.mark.parametrize("case, reason", [("self", "both sides"), ("bad_value", "not a capacitance"),
                                          ("few_fields", "3 fields"), ("many_fields", "5 fields"),
                                          ("continued", "continuation"), ("no_wiring", "no wiring capacitor"),
                                          ("device_only", "no wiring capacitor")])
def test_unreadable_netlists_fail(case, reason):
    with pytest.raises(NetcapError, match=reason):
        load(case, "A")
    result = run(CASES / (case + ".spice"), "A")
    assert result.returncode != 0
    assert result.stdout == "" and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("net, reason", [("C", "does not appear"), ("a", "does not appear"), ("0", "no wiring capacitor")])
def test_absent_or_unloaded_net_fails(net, reason):
    with pytest.raises(NetcapError, match=reason):
        load("small", net)
    result = run(CASES / "small.spice", "A", net)
    assert result.returncode != 0
    assert result.stdout == "" and len(result.stderr.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice", "A")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


# PIECES OF AN R/C EXTRACTION
def pieces(case, net):
    capacitors, words = read_capacitors((CASES / (case + ".spice")).read_text())
    return net_load(capacitors, words, net, ignore_case=True, pieces=True)


def test_pieces_of_a_net_add_up_and_their_own_capacitor_drops_out():
    name, total, ranked = pieces("pieces", "A")
    assert name == "A"
    assert total == pytest.approx(6.5e-15)
    assert femto(ranked) == [("VSS", 5.0), ("B", 1.0), ("g", 0.5)]


def test_pieces_count_on_both_sides_of_a_capacitor():
    assert femto(pieces("pieces", "VSS")[2]) == [("A", 5.0)]
    assert femto(pieces("pieces", "B")[2]) == [("A", 1.0), ("g", 0.25)]


def test_without_pieces_only_the_named_node_counts():
    capacitors, words = read_capacitors((CASES / "pieces.spice").read_text())
    assert net_load(capacitors, words, "A")[1] == pytest.approx(1e-15)


def test_pieces_of_one_net_in_two_spellings_fail():
    with pytest.raises(NetcapError, match="a and A|A and a"):
        pieces("pieces_two_spellings", "A")


def test_command_counts_pieces():
    done = run(CASES / "pieces.spice", "A", "--pieces")
    assert done.returncode == 0, done.stderr
    assert "6.50" in done.stdout
