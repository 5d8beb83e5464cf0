"""Loop gain, phase margin and probe insertion."""
import math
from pathlib import Path

import numpy as np
import pytest

from vcomeas.loopgain import Margin, insert_probe, loop_gain, margin, peak_gain, probe_control, read_ac, read_loop, smallest
from vcomeas.record import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"
FREQUENCY = np.logspace(0, 11, 221)


def poles(gain, *corners):
    loop = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        loop = loop / (1 + 1j * FREQUENCY / corner)
    return loop


def two_pole_answer(gain, first, second):
    """Crossing and margin of gain / ((1 + jf/first)(1 + jf/second)) in closed form."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def probe_quantities(forward, rest, instance):
    """What the probe reads when a transconductance forward drives the rest of the node from the instance's side.

    rest and instance are the admittances of the two sides; the true loop gain is forward / (rest + instance).
    """
    total = rest + instance + forward

    # the voltage source lifts the instance's side by 1 V, the current source injects 1 A into the rest
    return rest / total, instance / total


# Probe combination
def test_a_one_sided_probe_reads_the_loop_gain():
    # an ideal gate on the instance's side draws no current
    print("probe at an ideal gate")
    expected = poles(1000, 1e3)
    voltage = 1 / (1 + expected)
    assert loop_gain(voltage, np.zeros_like(voltage)) == pytest.approx(expected, rel=1e-9)


def test_both_injections_are_needed_with_load_on_both_sides():
    print("probe between two equal admittances")
    rest, instance = 1e-4 + 1j * 2 * np.pi * FREQUENCY * 1e-12, np.full(FREQUENCY.shape, 1e-4 + 0j)
    forward = 0.1 / (1 + 1j * FREQUENCY / 1e3)
    voltage, current = probe_quantities(forward, rest, instance)
    expected = forward / (rest + instance)
    assert loop_gain(voltage, current) == pytest.approx(expected, rel=1e-9)

    # the voltage injection alone reads twice the gain here
    assert abs(1 / voltage[0] - 1) == pytest.approx(2 * abs(expected[0]), rel=0.01)


def test_a_swapped_current_sign_shows():
    rest, instance = np.full(FREQUENCY.shape, 1e-4 + 0j), np.full(FREQUENCY.shape, 3e-4 + 0j)
    forward = 0.1 / (1 + 1j * FREQUENCY / 1e3)
    voltage, current = probe_quantities(forward, rest, instance)
    assert abs(loop_gain(voltage, -current)[0] - forward[0] / (rest[0] + instance[0])) > 100


# Known margins
def test_single_pole_loop():
    print("single pole: 1000 with a pole at 1 kHz")
    result = margin(FREQUENCY, poles(1000, 1e3))
    assert result.crossing_hz == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=0.01)
    assert result.phase_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.3)


@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 1e6), (500, 1e3, 1e6), (1000, 1e3, 3e5)])
def test_two_pole_loop(gain, first, second):
    crossing, expected = two_pole_answer(gain, first, second)
    print(f"two poles: {gain} with poles at {first:g} and {second:g} Hz, margin {expected:.2f} deg")
    result = margin(FREQUENCY, poles(gain, first, second))
    assert result.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert result.phase_deg == pytest.approx(expected, abs=0.5)


def test_a_phase_lag_beyond_180_gives_a_negative_margin():
    # three equal poles at 1 MHz with a gain of 20 cross where the lag is about 210 deg
    result = margin(FREQUENCY, poles(20, 1e6, 1e6, 1e6))
    crossing = 1e6 * math.sqrt(20 ** (2 / 3) - 1)
    assert result.phase_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossing / 1e6)), abs=0.5)
    assert result.phase_deg < 0


def test_a_sign_error_shows():
    # the same loop turned regenerative must not pass
    with pytest.raises(MeasurementError, match="regenerative"):
        margin(FREQUENCY, -poles(1000, 1e3, 1e6))


# Worst crossing in both orders
def crossing_twice(first_phase, second_phase):
    """Down through unity near 100 kHz with the first phase, up again near 100 MHz with the second."""
    magnitude = np.where(FREQUENCY < 1e5, 10.0, np.where(FREQUENCY < 1e8, 0.1, 10.0))
    phase = np.where(FREQUENCY < 1e4, -10.0, np.where(FREQUENCY < 1e6, first_phase, second_phase))
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, expected, near", [(-120, -150, 30, 1e8), (-150, -120, 30, 1e5)])
def test_the_worst_crossing_is_taken(first, second, expected, near):
    result = margin(FREQUENCY, crossing_twice(first, second))
    assert result.phase_deg == pytest.approx(expected, abs=1e-6)
    assert 0.5 * near < result.crossing_hz < 2 * near


@pytest.mark.parametrize("order", [("helper", "regulator"), ("regulator", "helper")])
def test_the_smallest_margin_over_loops(order):
    values = {"helper": Margin(65.0, 6e7), "regulator": Margin(48.0, 2e6)}
    name, result = smallest({key: values[key] for key in order})
    assert name == "regulator" and result.phase_deg == 48.0


# Loops without a crossing
def test_a_loop_below_unity_fails():
    with pytest.raises(MeasurementError, match="does not cross unity"):
        margin(FREQUENCY, poles(0.4, 1e6))
    assert peak_gain(FREQUENCY, poles(0.4, 1e6)) == pytest.approx(0.4, rel=1e-6)


def test_a_loop_above_unity_over_the_sweep_fails():
    with pytest.raises(MeasurementError, match="does not cross unity"):
        margin(FREQUENCY, poles(1e9, 1e3))


# Garbled input
@pytest.mark.parametrize("frequency, loop, match", [
    (FREQUENCY[:10], poles(1000, 1e3), "frequencies for"),
    (FREQUENCY[::-1], poles(1000, 1e3), "positive and rising"),
    (np.array([1.0]), np.array([10 + 0j]), "two or more"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, poles(1000, 1e3)), "NaN"),
    (FREQUENCY, np.zeros(FREQUENCY.shape, dtype=complex), "zero"),
])
def test_garbled_loop_gain_fails(frequency, loop, match):
    with pytest.raises(MeasurementError, match=match):
        margin(frequency, loop)


def test_garbled_probe_vectors_fail():
    with pytest.raises(MeasurementError, match="shapes"):
        loop_gain(np.ones(5), np.ones(4))
    with pytest.raises(MeasurementError, match="NaN"):
        loop_gain(np.array([1.0, np.nan]), np.zeros(2))


# Records of ngspice
def vectors():
    return (CASES / "vectors.txt").read_text().split()


def test_the_two_pole_record_from_ngspice():
    # first stage -100 with a pole at 1 kHz, second +1 mS into 10 kohm, 10 kohm and 31.831 pF
    print("reading the probe record of the ngspice two-pole loop")
    frequency, loop = read_loop(CASES / "twopole.dat", vectors())
    assert abs(loop[0]) == pytest.approx(500, rel=1e-3)
    crossing, expected = two_pole_answer(500, 1e3, 1e6)
    result = margin(frequency, loop)
    assert result.crossing_hz == pytest.approx(crossing, rel=0.01)
    assert result.phase_deg == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("case, match", [
    ("absent.dat", "no .ac record"),
    ("empty.dat", "empty"),
    ("garbled.dat", "not numbers"),
    ("nan.dat", "NaN"),
    ("short_row.dat", "unequal length"),
    ("unpaired.dat", "pairs"),
    ("renamed.dat", "no vector"),
])
def test_a_broken_record_fails(case, match):
    with pytest.raises(MeasurementError, match=match):
        read_ac(CASES / case, vectors())


# Probe insertion
NETLIST = """.subckt other a b
Xnhelp a b a a sg13_hv_nmos w=1u l=1u
.ends other
.subckt reference vcc iref base gnd
Xnhelp vcc iref base gnd sg13_hv_nmos w=40u l=0.45u
+ ng=4 ; follower
Xstage iref base gnd amplifier
Xqref iref base gnd gnd npn13G2 Nx=1
.ends reference
.subckt amplifier in out gnd
.ends amplifier
"""


@pytest.mark.parametrize("instance, terminal, line, node", [
    ("Xnhelp", "g", "Xnhelp vcc probe_loop base gnd sg13_hv_nmos w=40u l=0.45u ng=4", "iref"),
    ("xqref", "B", "Xqref iref probe_loop gnd gnd npn13G2 Nx=1", "base"),
    ("Xstage", "out", "Xstage iref probe_loop gnd amplifier", "base"),
])
def test_the_probe_goes_in_series_with_the_terminal(instance, terminal, line, node):
    print(f"probe at {instance}.{terminal}")
    text, probe = insert_probe(NETLIST, "reference", instance, terminal, "loop")
    block = text[text.index(".subckt reference"):text.index(".ends reference")].split("\n")
    assert line in block
    assert f"vprobe_loop probe_loop {node} dc 0 ac 1" in block
    assert f"iprobe_loop 0 {node} dc 0 ac 0" in block
    assert "Xnhelp a b a a sg13_hv_nmos w=1u l=1u" in text
    assert probe.voltage_source == "vprobe_loop"


def test_the_helper_probe_is_found_in_the_design():
    text, probe = insert_probe((ROOT / "design" / "ibias.spice").read_text(), "ibias", "Xnhelp", "g", "helper")
    assert "vprobe_helper probe_helper iref dc 0 ac 1" in text


@pytest.mark.parametrize("cell, instance, terminal, match", [
    ("reference", "Xnothere", "g", "0 instances"),
    ("nocell", "Xnhelp", "g", "0 subcircuits"),
    ("reference", "Xnhelp", "x", "no terminal x"),
])
def test_a_probe_that_is_not_found_fails(cell, instance, terminal, match):
    with pytest.raises(MeasurementError, match=match):
        insert_probe(NETLIST, cell, instance, terminal, "helper")


def test_the_other_placements_of_a_cell_stay_wires():
    _, probe = insert_probe(NETLIST, "reference", "Xnhelp", "g", "loop")
    control, vectors = probe_control("xdut.xfirst", probe, "loop.dat", ["xdut.xsecond"])
    lines = control.split("\n")
    muted = lines.index("alter @v.xdut.xsecond.vprobe_loop[acmag]=0")
    assert muted < lines.index("ac dec 20 1 100g")
    assert "alter @i.xdut.xsecond.iprobe_loop[acmag]=1" not in lines
    assert "alter @i.xdut.xfirst.iprobe_loop[acmag]=1" in lines
    assert vectors == ["ac1.v(xdut.xfirst.probe_loop)", "ac2.i(v.xdut.xfirst.vprobe_loop)"]
