"""Capacitance balance of the core's halves."""
import pytest

from vcomeas.record import MeasurementError
from vcomeas.symmetry import capacitance_control, imbalance_pct, read_capacitances, worst_imbalance

BALANCED = {"basep": 80e-15, "basen": 80e-15, "emitp": 100e-15, "emitn": 100e-15}


def printed(values):
    return "\n".join(f"cap_{port} = {value:e}" for port, value in values.items())


# Known answers
def test_one_femtofarad_in_a_hundred_reads_near_one_percent():
    print("emitters 100 and 101 fF")
    value, pair = imbalance_pct(BALANCED | {"emitn": 101e-15})
    assert value == pytest.approx(1 / 100.5 * 100, rel=1e-9)
    assert pair == "emit"


def test_a_factor_of_two_reads_sixty_seven_percent():
    print("bases 80 and 160 fF")
    value, pair = imbalance_pct(BALANCED | {"basen": 160e-15})
    assert value == pytest.approx(80 / 120 * 100, rel=1e-9)
    assert pair == "base"


def test_balanced_halves_read_zero():
    print("equal halves")
    assert imbalance_pct(BALANCED) == (0.0, "base")


# Worst pick, both orders
def test_the_worse_pair_wins_in_either_order():
    print("bases 1% apart, emitters 3% apart, then the reverse")
    bases_worse = BALANCED | {"basep": 81e-15, "emitp": 100.5e-15}
    emitters_worse = BALANCED | {"basep": 80.4e-15, "emitp": 103e-15}
    assert imbalance_pct(bases_worse)[1] == "base"
    assert imbalance_pct(emitters_worse)[1] == "emit"

    # the sign of the difference does not matter
    assert imbalance_pct(BALANCED | {"emitn": 103e-15})[0] == pytest.approx(imbalance_pct(emitters_worse)[0], rel=0.01)


def test_the_worse_condition_wins_in_either_order():
    print("two conditions, each worse in turn")
    small = BALANCED | {"emitn": 100.2e-15}
    large = BALANCED | {"emitn": 102e-15}
    for order in ((("code 0", small), ("code 7", large)), (("code 7", large), ("code 0", small))):
        value, condition, pair = worst_imbalance(dict(order))
        assert condition == "code 7"
        assert pair == "emit"
        assert value == pytest.approx(2 / 101 * 100, rel=1e-9)


# Reading the log
def test_a_log_is_read_in_farad():
    print("four printed capacitances")
    text = "Circuit: core\n" + printed({"basep": 82.6e-15, "basen": 82.5e-15, "emitp": 86.3e-15, "emitn": 86.4e-15})
    assert read_capacitances(text) == pytest.approx({"basep": 82.6e-15, "basen": 82.5e-15, "emitp": 86.3e-15, "emitn": 86.4e-15})


def test_a_missing_port_fails():
    print("emitn not printed")
    with pytest.raises(MeasurementError, match="emitn"):
        read_capacitances(printed({"basep": 1e-15, "basen": 1e-15, "emitp": 1e-15}))


def test_an_empty_log_fails():
    print("nothing printed")
    with pytest.raises(MeasurementError):
        read_capacitances("")


@pytest.mark.parametrize("value", ["abc", "nan", "-8.2e-14", "0", ""])
def test_a_garbled_value_fails(value):
    print(f"emitp printed as {value!r}")
    text = printed({"basep": 1e-15, "basen": 1e-15, "emitn": 1e-15}) + f"\ncap_emitp = {value}\n"
    with pytest.raises(MeasurementError, match="emitp"):
        read_capacitances(text)


def test_a_repeated_port_fails():
    print("basep printed twice")
    with pytest.raises(MeasurementError, match="twice"):
        read_capacitances(printed(BALANCED) + "\ncap_basep = 1e-15\n")


def test_no_condition_fails():
    print("no condition")
    with pytest.raises(MeasurementError):
        worst_imbalance({})


def test_a_condition_without_a_port_fails():
    print("a condition that lacks emitn")
    with pytest.raises(MeasurementError):
        imbalance_pct({"basep": 1e-15, "basen": 1e-15, "emitp": 1e-15})


# Control lines
def test_each_port_is_driven_alone_and_released():
    print("control lines for two ports")
    text = capacitance_control(("basep", "emitn"), 123e9, first=["op"])
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[1] == "op" and lines[-1] == ".endc"
    assert lines.index("alter @vbasep[acmag] = 0") < lines.index("alter @vemitn[acmag] = 1")
    assert "let cap_emitn = imag(-i(vemitn)) / (2 * pi * 1.23e+11)" in lines
