"""The leg cascode's supply coupling at 10 MHz: the hand calculation of doc/biasgen.rst against the
sizing check deck benches/sizing/psrr_cdb.cir."""

import math
import os

import pytest

from zebrabias.sizing import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sizing", "psrr_cdb.cir")
NAMES = ["ids_ua", "vsb_v", "vds_v", "cjd_ff", "cgdol_ff", "cdb_ff", "cdg_ff", "cds_ff", "cdd_ff", "coupled_na"]

# the leg's operating point in the deck: ss_cold, trim code 0
FREQUENCY = 10e6
SUPPLY = 3.0
UNIT_UA = 0.975

# the hand calculation's figures, Supply rejection section
JUNCTION_FF = 0.975
OVERLAP_FF = 0.658
HAND_NA = 102.6
HAND_DB = 10.0
ALLOWED_NA = 32.5


def coupled_na(capacitance_ff):
    """Current through capacitance_ff for 1 V of ripple at FREQUENCY."""
    return 2 * math.pi * FREQUENCY * capacitance_ff * 1e-15 * 1e9


def psrr_db(current_na):
    return 20 * math.log10(UNIT_UA * 1e3 / (SUPPLY * current_na))


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    with open(DECK) as handle:
        text = handle.read()
    output = ngspice.run(str(tmp_path_factory.mktemp("psrr_cdb")), text, name="psrr_cdb.cir")
    return ngspice.values(output, NAMES, DECK)


def test_deck_sits_at_the_leg_bias(deck):
    assert deck["ids_ua"] == pytest.approx(UNIT_UA, rel=1e-3)
    # the psrr bench's operating point at ss_cold and code 0 has Vsb 0.246 V and Vds 2.018 V
    assert deck["vsb_v"] == pytest.approx(0.246, abs=0.01)
    assert deck["vds_v"] == pytest.approx(2.018, abs=0.01)


def test_intrinsic_derivatives_cancel(deck):
    # gate, source and bulk all move with VDD, so the drain's intrinsic charge moves by cdd, about 0
    total = deck["cdb_ff"] + deck["cdg_ff"] + deck["cds_ff"]
    assert abs(total) < 0.01 * deck["cdb_ff"]
    assert abs(deck["cdd_ff"]) < 0.01 * deck["cdb_ff"]


def test_hand_against_deck(deck):
    hand = coupled_na(deck["cjd_ff"] + deck["cgdol_ff"])
    assert hand == pytest.approx(deck["coupled_na"], rel=0.1)
    # the junction alone would miss by more than the factor 1.5 the analysis allows
    assert deck["coupled_na"] / coupled_na(deck["cjd_ff"]) > 1.5


def test_written_figures_against_deck(deck):
    assert JUNCTION_FF == pytest.approx(deck["cjd_ff"], rel=0.1)
    assert OVERLAP_FF == pytest.approx(deck["cgdol_ff"], rel=0.1)
    assert HAND_NA == pytest.approx(coupled_na(JUNCTION_FF + OVERLAP_FF), rel=0.005)
    assert HAND_NA == pytest.approx(deck["coupled_na"], rel=0.1)
    assert HAND_DB == pytest.approx(psrr_db(HAND_NA), abs=0.05)
    assert ALLOWED_NA == pytest.approx(UNIT_UA * 1e3 / (10 * SUPPLY), rel=0.005)
