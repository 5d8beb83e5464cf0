"""Capacitance balance of the core's halves."""
import math
import re

from .record import MeasurementError

FREQUENCY = 123e9
PORTS = ("basep", "basen", "emitp", "emitn")
PAIRS = (("basep", "basen"), ("emitp", "emitn"))
PRINTED = re.compile(r"^\s*cap_(\w+)\s*=\s*(.*?)\s*$", re.M)


def capacitance_control(ports=PORTS, frequency=FREQUENCY, first=()):
    """ngspice control lines that drive one port at a time and print the capacitance that it sees.

    Each port is held by a voltage source named v<port>. The other ports stay at AC ground.
    The commands in first run before the AC analyses.
    """
    lines = [".control", *first]
    for port in ports:
        lines += [
            f"alter @v{port}[acmag] = 1",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let cap_{port} = imag(-i(v{port})) / (2 * pi * {frequency:g})",
            f'echo "cap_{port} = $&cap_{port}"',
            f"alter @v{port}[acmag] = 0",
        ]
    return "\n".join(lines + [".endc"])


def read_capacitances(text, ports=PORTS):
    """{port: farad} from the lines 'cap_<port> = value' of a log; a port missing, repeated or unreadable fails."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found:
            raise MeasurementError(f"the capacitance of {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"cannot read the capacitance of {name}: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise MeasurementError(f"the capacitance of {name} is {value}, not a positive number")
        found[name] = number
    missing = [port for port in ports if port not in found]
    if missing:
        raise MeasurementError(f"no capacitance printed for {', '.join(missing)}")
    return {port: found[port] for port in ports}


def imbalance_pct(capacitances):
    """Largest difference between the halves of one condition, in percent of the pair's mean: (value, pair)."""
    worst = None
    for positive, negative in PAIRS:
        if positive not in capacitances or negative not in capacitances:
            raise MeasurementError(f"no capacitance for {positive} or {negative}")
        mean = (capacitances[positive] + capacitances[negative]) / 2
        if not mean > 0:
            raise MeasurementError(f"the mean capacitance of {positive} and {negative} is not positive")
        value = abs(capacitances[positive] - capacitances[negative]) / mean * 100
        if worst is None or value > worst[0]:
            worst = (value, positive[:-1])
    return worst


def worst_imbalance(conditions):
    """The largest imbalance over {condition: capacitances}: (value, condition, pair)."""
    if not conditions:
        raise MeasurementError("no condition was measured")
    worst = None
    for condition, capacitances in conditions.items():
        value, pair = imbalance_pct(capacitances)
        if worst is None or value > worst[0]:
            worst = (value, condition, pair)
    return worst
