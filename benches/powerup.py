#!/usr/bin/env python3
"""Bias after a supply ramp from zero."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas.board import board  # noqa: E402
from vcomeas.netlist import INSTANCE, devices  # noqa: E402
from vcomeas.oscillator import transient_control  # noqa: E402
from vcomeas.record import MeasurementError, read_operating_point, read_wrdata  # noqa: E402
from vcomeas.spice import ROOT, Session, bench  # noqa: E402

TAPS = ["vbc", "vcolref", "vbb", "vvar", "vsw", "rail", "brail"]
TAILS = {"core tail": ("emitp_core", "emitn_core"), "buffer tail": ("tailb",)}
RAMP = 10e-9
IREF_EARLY = 2e-9
IREF_LATE = 150e-9
STOP = 300e-9
# The tails are at a trickle and nothing oscillates, so a 10 ps step follows the bias.
MAX_STEP = "10p"


def tail_devices(found):
    """Emitter current vectors of the HBTs on each tail."""
    groups = {}
    for label, nets in TAILS.items():
        nodes = {f"{INSTANCE}.{net}" for net in nets}
        names = [name for kind, name, terminals in found if kind == "npn13g2" and terminals["e"] in nodes]
        if not names:
            raise MeasurementError(f"no HBT emitter sits on the {label}")
        groups[label] = [f"@q.{INSTANCE}.{name}.qnpn13g2[ie]" for name in names]
    return groups


def values_of(sample, groups):
    taps = {tap: sample[f"v({INSTANCE}.{tap})"] for tap in TAPS}
    tails = {label: sum(sample[vector] for vector in vectors) for label, vectors in groups.items()}
    return taps | tails


def main():
    session = Session()
    groups = tail_devices(devices(session.netlist, ROOT / "design" / "vco122.spice"))
    vectors = [f"v({INSTANCE}.{tap})" for tap in TAPS] + [vector for group in groups.values() for vector in group]

    # operating point with EN low
    control = "\n".join([".option savecurrents", ".control", "set wr_singlescale", "set wr_vecnames", "op",
                         f"wrdata operating.dat {' '.join(vectors)}", ".endc"])
    session.run("operating", board(session, enable_at=None) + "\n" + control)
    reference = values_of(read_operating_point(session.folder / "operating.dat"), groups)

    # ramp VCC from zero, IREF before and after the supply
    # Every source starts at zero and the run starts from all nodes at zero, because an operating
    # point at zero supply does not converge cold.
    cases = {
        "iref_first": {"vcc": [(0, 0), (IREF_EARLY, 0), (IREF_EARLY + RAMP, session.vdd)],
                       "iref": [(0, 0), (1e-9, 100e-6)]},
        "iref_late": {"vcc": [(0, 0), (RAMP, session.vdd)], "iref": [(0, 0), (IREF_LATE, 0), (IREF_LATE + 1e-9, 100e-6)]},
    }
    worst = (0.0, "")
    for name, waves in cases.items():
        body = board(session, enable_at=None, waves=waves)
        session.run(name, "\n".join([body, ".option savecurrents",
                                     transient_control(f"{name}.dat", STOP, vectors, max_step=MAX_STEP, method="gear",
                                                       from_zero=True)]))
        record = read_wrdata(session.folder / f"{name}.dat", STOP)
        final = values_of({key: values[-1] for key, values in record.vectors.items()}, groups)
        for label, value in final.items():
            if reference[label] == 0:
                raise MeasurementError(f"{label} is zero at the operating point")
            error = 100 * abs(value / reference[label] - 1)
            worst = max(worst, (error, f"{name} {label}"))
            print(f"{name}: {label} {value:.5g} against {reference[label]:.5g} ({error:.3f}%)", flush=True)

    print(f"worst: {worst[1]}", flush=True)
    print(f"bias_err_pct = {worst[0]:.4f}")
    session.report()


if __name__ == "__main__":
    bench("powerup", main)
