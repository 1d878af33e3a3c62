"""stop_shuffle study: shuffled netlists, decks and outcomes, on inputs written by hand"""
import pytest

from lyncor.studies import stop_shuffle
from lyncor.studies.stop_shuffle import ShuffleError

NETLIST = """* top
.subckt top A B
R1 A n1 1
R2 n1 n2 2
R3 n2 B 3
C1 n1 0 1f
.ends top
.subckt other X
R9 X 0 9
.ends other
"""

DECK = """* decision bench
.include /somewhere/header.spice
.include /somewhere/cells.spice
.control
tran 0.5n 1u 0 2n
quit
.endc
"""


def test_seed_zero_keeps_the_order():
    assert stop_shuffle.shuffled(NETLIST, 0) == NETLIST


def test_shuffle_moves_only_the_first_body():
    lines = stop_shuffle.shuffled(NETLIST, 3).splitlines()
    original = NETLIST.splitlines()
    assert lines[:2] == original[:2] and lines[6:] == original[6:]
    assert sorted(lines[2:6]) == sorted(original[2:6])


def test_seeds_give_fixed_orders():
    assert stop_shuffle.shuffled(NETLIST, 5) == stop_shuffle.shuffled(NETLIST, 5)
    orders = {stop_shuffle.shuffled(NETLIST, seed) for seed in range(1, 8)}
    assert len(orders) > 1


@pytest.mark.parametrize("text", ["R1 a b 1\n", ".subckt top A\nR1 A 0 1\n",
                                  ".subckt top A\nR1 A 0\n+ 1\n.ends\n"])
def test_shuffle_fails_on_a_garbled_netlist(text):
    with pytest.raises(ShuffleError):
        stop_shuffle.shuffled(text, 1)


def test_deck_moves_includes_and_tran():
    text = stop_shuffle.deck(DECK, "/copy/cells.spice", "/copy/header.spice", "tran 0.5n 1u 0 0.5n")
    assert ".include /copy/cells.spice" in text and ".include /copy/header.spice" in text
    assert "tran 0.5n 1u 0 0.5n" in text and "0 2n" not in text


@pytest.mark.parametrize("text", [DECK.replace("tran 0.5n 1u 0 2n\n", ""),
                                  DECK.replace("quit", "tran 1n 1u")])
def test_deck_needs_one_tran_line(text):
    with pytest.raises(ShuffleError):
        stop_shuffle.deck(text, "c", "h", "tran 1n 1u")


def test_outcome_reads_a_stop():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.20041e-07, timestep = 2.5e-21: trouble with node "x"\ntran simulation(s) aborted\n'
    assert stop_shuffle.outcome(log, 0) == "stopped at 120.04 ns"


def test_outcome_reads_a_run_through():
    assert stop_shuffle.outcome("Circuit: deck\n", 0) == "ran through"


@pytest.mark.parametrize("log, code", [("Circuit: deck\n", 1), ("tran simulation(s) aborted\n", 0)])
def test_outcome_fails_on_other_ends(log, code):
    with pytest.raises(ShuffleError):
        stop_shuffle.outcome(log, code)
