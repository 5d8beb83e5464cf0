#!/usr/bin/env python3
"""Device stress at the highest supply."""
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas.board import EDGE, board, tank_noise  # noqa: E402
from vcomeas.netlist import devices  # noqa: E402
from vcomeas.oscillator import tank_noise_density, transient_control  # noqa: E402
from vcomeas.dc import hbt_vce  # noqa: E402
from vcomeas.record import read_wrdata  # noqa: E402
from vcomeas.spice import ROOT, Session, bench  # noqa: E402

EN_FALL, EN_RISE, STOP = 0.5e-9, 2.5e-9, 4.5e-9
# An on bank switch sees its gate against a drain that carries part of the base swing, which is
# largest at the top of the tune range, so the codes that turn on one bit each run there.
ON_CODES, ON_TUNE, ON_STOP = (1, 2, 4), 1.6, 1.4e-9
RAMP, IREF_LATE, RAMP_STOP = 10e-9, 30e-9, 40e-9
MAX_STEP = "0.2p"
# EN stays low through the supply ramp, so nothing there moves faster than its 1 ns IREF edge. A
# 10 ps step gives the same peak as 1 ps (1.26544 V at ff_hot) from a tenth of the time points.
RAMP_STEP = "10p"
SEED = 4409


def lv_pairs(found):
    """Every terminal pair of every sg13_lv device."""
    for kind, name, terminals in found:
        if kind.startswith("sg13_lv"):
            for first, second in itertools.combinations(terminals, 2):
                if terminals[first] != terminals[second]:
                    yield name, f"{first}{second}", terminals[first], terminals[second]


def lv_peak(session, name, body, nodes, pairs, stop, max_step=MAX_STEP, from_zero=False):
    """Run a transient and return the largest terminal voltage of any sg13_lv device."""
    data = f"{name}.dat"
    session.run(name, body + "\n" + transient_control(data, stop, [f"v({node})" for node in nodes], max_step=max_step,
                                                      method="gear", from_zero=from_zero))
    record = read_wrdata(session.folder / data, stop)
    worst = (0.0, "")
    for device, pair, first, second in pairs:
        voltage = np.abs((record[f"v({first})"] if first != "0" else 0) - (record[f"v({second})"] if second != "0" else 0))
        peak = float(np.max(voltage))
        worst = max(worst, (peak, f"{device} {pair}"))
    (session.folder / data).unlink()
    print(f"{name}: largest sg13_lv voltage {worst[0]:.3f} V ({worst[1]})", flush=True)
    return worst


def worst_vce(session, name, body, found):
    """The largest collector-emitter voltage of any HBT at an operating point."""
    vces = hbt_vce(session, name, body, found)
    device = max(vces, key=vces.get)
    print(f"{name}: largest HBT Vce {vces[device]:.3f} V ({device})", flush=True)
    return vces[device], device


def main():
    session = Session()
    found = devices(session.netlist, ROOT / "design" / "vco122.spice")
    pairs = list(lv_pairs(found))
    lv_nodes = sorted({node for _, _, first, second in pairs for node in (first, second)} - {"0"})
    density = tank_noise_density(session)
    peaks, vces = [], []

    # DC states: enabled, disabled, reference absent
    vces.append(worst_vce(session, "dc_en_high", board(session, tune=1.6, code=0), found))
    disabled = worst_vce(session, "dc_en_low", board(session, tune=1.6, code=0, enable_at=None), found)
    absent = worst_vce(session, "dc_iref_off", board(session, tune=1.6, code=0, iref=False), found)
    vces += [disabled, absent]

    # tune ends and band ends, both EN edges, oscillating
    for tune, code in itertools.product((0.2, 1.6), (0, 7)):
        high = session.vdd
        edges = [(0, high), (EN_FALL, high), (EN_FALL + EDGE, 0), (EN_RISE, 0), (EN_RISE + EDGE, high)]
        body = board(session, tune=tune, code=code, waves={"en": edges}) + "\n" + tank_noise(density, SEED)
        peaks.append(lv_peak(session, f"edges_tune{tune}_code{code}", body, lv_nodes, pairs, STOP))

    # one bank bit on, oscillating
    for code in ON_CODES:
        body = board(session, tune=ON_TUNE, code=code) + "\n" + tank_noise(density, SEED)
        peaks.append(lv_peak(session, f"on_code{code}", body, lv_nodes, pairs, ON_STOP))

    # reference absent, tune ends
    for tune in (0.2, 1.6):
        body = board(session, tune=tune, code=7, iref=False)
        peaks.append(lv_peak(session, f"iref_off_tune{tune}", body, lv_nodes, pairs, 1e-9))

    # supply ramp from zero with TUNE already high and IREF late
    waves = {"vcc": [(0, 0), (RAMP, session.vdd)], "iref": [(0, 0), (IREF_LATE, 0), (IREF_LATE + 1e-9, 100e-6)]}
    ramp = board(session, tune=1.6, code=7, enable_at=None, waves=waves)
    # start from every node at zero, because the operating point at zero supply does not converge
    ramped = lv_peak(session, "ramp_tune_high_iref_late", ramp, lv_nodes, pairs, RAMP_STOP, max_step=RAMP_STEP,
                     from_zero=True)
    peaks.append(ramped)

    peak, where = max(peaks)
    vce, device = max(vces)
    print(f"worst sg13_lv: {where}; worst HBT: {device}", flush=True)
    print(f"lv_peak_v = {peak:.4f}")
    print(f"hbt_vce_v = {vce:.4f}")
    print(f"vce_en_low_v = {disabled[0]:.4f}")
    print(f"vce_iref_off_v = {absent[0]:.4f}")
    print(f"lv_ramp_v = {ramped[0]:.4f}")
    session.report()


if __name__ == "__main__":
    bench("stress", main)
