#!/usr/bin/env python3
"""Short checks at the crossed corners."""
import argparse
import csv
import importlib.util
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board  # noqa: E402
from vcomeas.kit import corner_header, prepare  # noqa: E402
from vcomeas.loopgain import margin  # noqa: E402
from vcomeas.netlist import BENCH_NODES, INSTANCE, TOP, devices, subcircuits  # noqa: E402
from vcomeas.record import MeasurementError, read_operating_point, read_wrdata  # noqa: E402
from vcomeas.spice import ROOT, Session  # noqa: E402

OUTPUT = ROOT / "doc" / "generated" / "crossed_corners.csv"
WORK = ROOT / "build" / "crossed_corners"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"

# The machine is shared with other work, so no more than two ngspice runs go at once.
WORKERS = 2
SEED = 5303
TUNE = 0.9
CODES = [3, 0]
VBAND = {3.0: 1.14, 3.6: 1.26}

# Limits
VCE_MAX = 1.6
PAIR_VCB_MIN = 0.5
CASCODE_VCE_MIN = 0.6
REGULATION_MV = 20.0
MARGIN_MIN_DEG = 45.0
DETECTOR_MAX_DB = 1.5

STATES = {"en_high": {}, "en_low": {"enable_at": None}, "iref_off": {"iref": False}}
TAPS = ["vbc", "vcolref", "vbb", "vvar", "vsw"]
# Each regulator holds its sense node on vcolref, and the buffer's divider sets its rail
# at 1.21 times that tap. The ratio belongs to the rail net.
RAIL_RATIO = {"rail": 1.0, "brail": 1.21}
CHECKS = ["oscillator", "detector", "bias", "stability"]

# The detector deck costs about 10 CPU minutes a crossing, more than the target's budget allows
# for eight crossings, so by default the detector check reads the DC bias that this HBT sources.
DETECTOR_SOURCE = "xibias.xqdet"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float

    @property
    def vband(self):
        return VBAND[self.vdd]


CROSSINGS = [
    Crossing("ss_hot_3v0", "ss", "wcs", "wcs", "wcs", 3.0, 85),
    Crossing("ss_hot_3v6", "ss", "wcs", "wcs", "wcs", 3.6, 85),
    Crossing("ff_cold_3v0", "ff", "bcs", "bcs", "bcs", 3.0, 0),
    Crossing("ff_hot_3v0", "ff", "bcs", "bcs", "bcs", 3.0, 85),
    Crossing("ff_passives_wcs_cold_3v0", "ff", "wcs", "wcs", "bcs", 3.0, 0),
    Crossing("ff_passives_wcs_hot_3v6", "ff", "wcs", "wcs", "bcs", 3.6, 85),
    Crossing("ss_passives_bcs_cold_3v0", "ss", "bcs", "bcs", "wcs", 3.0, 0),
    Crossing("ss_passives_bcs_hot_3v6", "ss", "bcs", "bcs", "wcs", 3.6, 85),
]


@dataclass
class Result:
    status: str = "pass"
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    def miss(self, note):
        self.status = "miss"
        self.notes.append(note)


def bench_module(name):
    """Load a bench script as a module, so its loop and device tables stay the bench's own."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STABILITY = bench_module("stability")
STACK = bench_module("stack")


def header(crossing):
    """Model sections, temperature and parameters of a crossing, as for a locked corner."""
    corner = {"process": crossing.process, "res": crossing.res, "cap": crossing.cap, "hbt": crossing.hbt,
              "temp": crossing.temp, "vdd": crossing.vdd, "params": {"vband": f"{crossing.vband:g}"}}
    return f"* crossing {crossing.name}\n" + corner_header(corner)


def prepare_crossing(folder, crossing):
    """Prepare a run folder at the typical corner, the drawn core extracted as in signoff, then put the
    crossing's header and levels in place."""
    if folder.exists():
        shutil.rmtree(folder)
    environment = prepare(folder, "tt", vdd=crossing.vdd, temp=crossing.temp, extracted=True)
    (folder / "header.spice").write_text(header(crossing))
    environment.update({"SIGNOFF_CORNER": crossing.name, "SIGNOFF_PROCESS": crossing.process,
                        "SIGNOFF_VDD": f"{crossing.vdd:g}", "SIGNOFF_TEMP": f"{crossing.temp:g}",
                        "SIGNOFF_VBAND": f"{crossing.vband:g}", "SIGNOFF_SEED": str(SEED)})
    return environment


def top_node(net):
    """The testbench name of a net of the whole circuit."""
    ports = subcircuits((ROOT / "design" / f"{TOP}.spice").read_text(errors="replace"))[TOP][0]
    return dict(zip(ports, BENCH_NODES)).get(net.lower(), f"{INSTANCE}.{net.lower()}")


def regulators(netlist):
    """Instance, rail node and reference node of every regulator in the whole circuit."""
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    top = subcircuits((ROOT / "design" / f"{TOP}.spice").read_text(errors="replace"))[TOP][1]
    ports = cells["vreg"][0]
    found = []
    for words in top:
        plain = [word.lower() for word in " ".join(words).split(";")[0].split() if "=" not in word]
        if plain[-1] != "vreg":
            continue
        nets = dict(zip(ports, plain[1:-1]))
        if nets["rail"] not in RAIL_RATIO:
            raise MeasurementError(f"regulator {plain[0]} drives {nets['rail']}, which has no target ratio here")
        found.append((plain[0], nets["rail"], nets["vref"], nets["sense"]))
    if not found:
        raise MeasurementError(f"{TOP} holds no vreg instance")
    return found


def operating_point(session, name, nodes, state):
    """Node voltages of the whole circuit at its operating point in one state."""
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op",
                         f"wrdata {name}.dat {' '.join(f'v({node})' for node in nodes)}", ".endc"])
    session.run(name, board(session, tune=TUNE, code=3, **STATES[state]) + "\n" + control)
    values = read_operating_point(session.folder / f"{name}.dat")
    values["v(0)"] = 0.0
    return lambda node: values[f"v({node})"]


def check_bias(session, crossing, result):
    found = devices(session.netlist, ROOT / "design" / f"{TOP}.spice")
    hbts = {name: terminals for kind, name, terminals in found if kind == "npn13g2"}
    pair, cascodes = STACK.terminals_of(found, STACK.PAIR), STACK.terminals_of(found, STACK.CASCODES)
    loops = regulators(session.netlist)
    nodes = {node for terminals in hbts.values() for node in (terminals["c"], terminals["b"], terminals["e"])}
    nodes |= {top_node(net) for _, rail, reference, sense in loops for net in (rail, reference, sense)}
    nodes |= {top_node(tap) for tap in TAPS} | {"vcc"}
    nodes = sorted(nodes - {"0"})
    figures = result.figures

    for state in STATES:
        voltage = operating_point(session, f"op_{state}", nodes, state)

        # largest HBT Vce
        vces = {name: voltage(terminals["c"]) - voltage(terminals["e"]) for name, terminals in hbts.items()}
        worst = max(vces, key=vces.get)
        figures[f"{state}_vce_max_v"] = f"{vces[worst]:.3f}"
        figures[f"{state}_vce_max_device"] = worst
        if crossing.vdd >= 3.6 and vces[worst] > VCE_MAX:
            result.miss(f"{state}: {worst} Vce {vces[worst]:.3f} V over {VCE_MAX} V")

        # regulators
        for instance, rail, reference, sense in loops:
            target = RAIL_RATIO[rail] * voltage(top_node(reference))
            error = 1e3 * (voltage(top_node(rail)) - target)
            figures[f"{state}_{rail}_v"] = f"{voltage(top_node(rail)):.4f}"
            figures[f"{state}_{rail}_error_mv"] = f"{error:.1f}"
            figures[f"{state}_{rail}_sense_error_mv"] = f"{1e3 * (voltage(top_node(sense)) - voltage(top_node(reference))):.1f}"
            figures[f"{state}_{rail}_pass_vsd_v"] = f"{voltage('vcc') - voltage(top_node(rail)):.3f}"
            if abs(error) > REGULATION_MV:
                result.miss(f"{state}: {rail} {error:+.1f} mV from {RAIL_RATIO[rail]:g} x {reference}, "
                            f"pass Vsd {voltage('vcc') - voltage(top_node(rail)):.3f} V")

        # taps
        for tap in TAPS:
            figures[f"{state}_{tap}_v"] = f"{voltage(top_node(tap)):.4f}"

        if state != "en_high":
            continue

        # headroom of the pair and the buffer cascode, enabled
        vcb = min(voltage(terminals["c"]) - voltage(terminals["b"]) for terminals in pair.values())
        vce = min(voltage(terminals["c"]) - voltage(terminals["e"]) for terminals in cascodes.values())
        figures["pair_vcb_v"] = f"{vcb:.3f}"
        figures["cascode_vce_v"] = f"{vce:.3f}"
        if vcb < PAIR_VCB_MIN:
            result.miss(f"pair Vcb {vcb:.3f} V under {PAIR_VCB_MIN} V")
        if crossing.vdd <= 3.0 and vce < CASCODE_VCE_MIN:
            result.miss(f"buffer cascode Vce {vce:.3f} V under {CASCODE_VCE_MIN} V")


def envelope_growth(path):
    """Peak output over the run's last 0.1 ns against the 0.1 ns after the tank noise stops."""
    record = read_wrdata(path, oscillator.STOP)
    difference = np.abs(record.difference("v(outp)", "v(outn)"))
    early = difference[(record.time >= 0.1e-9) & (record.time < 0.2e-9)].max()
    late = difference[record.time >= oscillator.STOP - 0.1e-9].max()
    return late / early


def check_oscillator(session, crossing, result):
    density = oscillator.tank_noise_density(session, tune=TUNE, code=3)
    result.figures["tank_noise_a_rthz"] = f"{density:.3g}"
    for code in CODES:
        try:
            run = oscillator.run(session, f"code{code}", density, SEED + code, tune=TUNE, code=code, settle=False).short
        except MeasurementError as error:
            growth = envelope_growth(session.folder / f"code{code}.dat")
            result.figures[f"code{code}_starts"] = "growing" if growth > 1 else "no"
            result.figures[f"code{code}_envelope_growth"] = f"{growth:.3g}"
            result.miss(f"code {code} at TUNE {TUNE} V: {error}")
            continue
        result.figures[f"code{code}_starts"] = "yes"
        result.figures[f"code{code}_freq_ghz"] = f"{run.freq / 1e9:.3f}"
        result.figures[f"code{code}_pout_dbm"] = f"{run.power_dbm:.2f}"


def check_stability(session, crossing, result):
    for name, cell, placement, instance, terminal in STABILITY.LOOPS:
        try:
            frequency, loop = STABILITY.loop_response(session, name, cell, placement, instance, terminal)
            found = margin(frequency, loop)
        except MeasurementError as error:
            result.miss(f"{name}: {error}")
            continue
        result.figures[f"{name}_pm_deg"] = f"{found.phase_deg:.1f}"
        result.figures[f"{name}_unity_mhz"] = f"{found.crossing_hz / 1e6:.2f}"
        if found.phase_deg < MARGIN_MIN_DEG:
            result.miss(f"{name}: margin {found.phase_deg:.1f} deg under {MARGIN_MIN_DEG:g} deg")


def check_detector_bias(session, crossing, result):
    """DC bias of the detector in the whole circuit, TEST selecting VDET, with EN low and high; not judged."""
    vdet, idet = top_node("vdet"), top_node("idet")
    nodes = ["vcc", "test", vdet, idet]
    current = f"@q.{INSTANCE}.{DETECTOR_SOURCE}.qnpn13g2[ic]"
    test = {}
    for state in ("en_low", "en_high"):
        control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op",
                             f"let idet_current = {current}", "echo \"idet_current $&idet_current\"",
                             f"wrdata detector_{state}.dat {' '.join(f'v({node})' for node in nodes)}", ".endc"])
        body = board(session, tune=TUNE, code=3, select="det", **STATES[state])
        log = session.run(f"detector_{state}", body + "\n" + control)
        values = read_operating_point(session.folder / f"detector_{state}.dat")
        test[state] = values["v(test)"]
        result.figures[f"{state}_idet_ma"] = f"{1e3 * oscillator.echoed(log, 'idet_current'):.4f}"
        result.figures[f"{state}_idet_node_v"] = f"{values[f'v({idet})']:.4f}"
        result.figures[f"{state}_vdet_v"] = f"{values[f'v({vdet})']:.4f}"
        result.figures[f"{state}_test_v"] = f"{test[state]:.4f}"
    result.figures["test_step_mv"] = f"{1e3 * (test['en_high'] - test['en_low']):.2f}"
    result.status = "not judged"
    result.notes.append("DC bias only, no RF: err_db is measured with --detector-deck")


def check_detector_deck(session, crossing, result):
    """Run the detector deck as signoff runs it, at the crossing's temperature, then its post script."""
    folder = session.folder
    deck = (ROOT / "benches" / "detector.sp").read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join([f"* detector at {crossing.name}", header(crossing).rstrip(),
                                              ".option seed=1", f".include {session.netlist}", deck]))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=session.environment, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    post = subprocess.run([str(PYTHON), "benches/detector_post.py", "--dir", str(folder)], cwd=ROOT,
                          env=session.environment, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    lines = [line for line in post.stdout.splitlines() if line.startswith("err_db = ")]
    if post.returncode != 0 or len(lines) != 1:
        failed = (post.stderr.strip() or post.stdout.strip()).splitlines()
        result.miss(f"detector_post: {failed[-1] if failed else 'no output'}")
        return
    error = float(lines[0].split("=")[1])
    result.figures["err_db"] = f"{error:.3f}"
    for line in post.stdout.splitlines():
        if "source off" in line:
            result.figures["test_off_v"] = line.split()[-2]
    if error > DETECTOR_MAX_DB:
        result.miss(f"err_db {error:.3f} dB over {DETECTOR_MAX_DB} dB")


RUNNERS = {"bias": check_bias, "oscillator": check_oscillator, "stability": check_stability,
           "detector": check_detector_bias}


def run_case(case):
    crossing, check = case
    started = time.monotonic()
    print(f"crossed_corners: {crossing.name} {check}: started", flush=True)
    result = Result()
    try:
        environment = prepare_crossing(WORK / crossing.name / check, crossing)
        session = Session(environment)
        session.environment = environment
        RUNNERS[check](session, crossing, result)
    except MeasurementError as error:
        result.miss(f"did not complete: {error}")
    except Exception as error:
        result.status = "error"
        result.notes.append(f"could not run: {type(error).__name__}: {error}")
    print(f"crossed_corners: {crossing.name} {check}: {result.status} after {time.monotonic() - started:.0f} s"
          + (f" ({'; '.join(result.notes)})" if result.notes else ""), flush=True)
    return case, result


def revision():
    """The commit under the working tree, and whether the circuit or its benches differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "design", "benches", "vcomeas"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0:
        return "a tree outside git"
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="Short checks at the crossed corners")
    parser.add_argument("--detector-deck", action="store_true",
                        help="run the detector deck and its post script for err_db (about 10 CPU minutes a crossing)")
    arguments = parser.parse_args()
    if arguments.detector_deck:
        RUNNERS["detector"] = check_detector_deck
    detector = "detector deck err_db" if arguments.detector_deck else "detector DC bias"
    source = revision()
    cases = [(crossing, check) for check in CHECKS for crossing in CROSSINGS]
    print(f"crossed_corners: {len(CROSSINGS)} crossings, {len(cases)} checks, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(run_case, cases))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # one row a crossing and check
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT, "w", newline="") as handle:
        handle.write("# generated by scripts/crossed_corners.py (make crossed-corners): whole circuit, extracted core, "
                     f"TUNE {TUNE} V, operating points, {oscillator.STOP * 1e9:.1f} ns oscillator runs from the "
                     f"operating point, loop margins and {detector} at each crossing's supply and temperature; "
                     "a miss names the figure that failed\n")
        handle.write(f"# {source}, CPU time of the simulations {cpu:.0f} s, {WORKERS} runs at a time\n")
        writer = csv.writer(handle)
        writer.writerow(["crossing", "process", "res", "cap", "hbt", "vdd_v", "temp_c", "check", "status",
                         "figures", "misses"])
        for crossing in CROSSINGS:
            for check in ["bias", "oscillator", "stability", "detector"]:
                result = results[(crossing, check)]
                writer.writerow([crossing.name, crossing.process, crossing.res, crossing.cap, crossing.hbt,
                                 f"{crossing.vdd:g}", f"{crossing.temp:g}", check, result.status,
                                 " ".join(f"{name}={value}" for name, value in result.figures.items()),
                                 " | ".join(result.notes)])

    # summary
    failed = [(case, result) for case, result in results.items() if result.status in ("miss", "error")]
    for (crossing, check), result in failed:
        print(f"crossed_corners: {result.status}: {crossing.name} {check}: {'; '.join(result.notes)}", flush=True)
    passed = sum(result.status == "pass" for result in results.values())
    print(f"crossed_corners: {passed} of {len(results)} checks pass, {len(failed)} fail, "
          f"{len(results) - passed - len(failed)} not judged; CPU time {cpu:.0f} s; wrote {OUTPUT}", flush=True)
    return 1 if any(result.status == "error" for _, result in failed) else 0


if __name__ == "__main__":
    sys.exit(main())
