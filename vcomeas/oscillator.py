"""Oscillator runs of the whole circuit."""
import re
from dataclasses import dataclass, replace

from .board import board, tank_noise
from .record import MeasurementError, NoOscillation, NotSettled, parse_time, read_wrdata
from .waveform import Oscillation, oscillation, settled_oscillation, trapezoidal_frequency

# Every frequency run takes this one fixed step. The trapezoidal integrator reads a 123 GHz tank
# low by (w h)^2/12, 62 MHz at 0.1 ps, and the measurement takes that out exactly. Corrected, the
# settled figure moves by under 1 MHz from 0.1 to 0.05 ps (make solver-checks).
MAX_STEP = "0.1p"
STOP = 1.4e-9
WINDOW = 0.5e-9
# The envelope and the varactor gates settle over about 1.5 ns from the start, and on the varactor's
# C-V step the gates' last millivolts still move the frequency by 15 MHz a window at 2.4 ns. A
# settled run goes on to 2.9 ns and must read the same frequency within 10 MHz in its last two windows.
SETTLED_STOP = 2.9e-9
SETTLED_DRIFT = 10e6
NOISE_FREQUENCY = 123e9
# TUNE 0.9 V sits on the varactor's C-V step, about 6 GHz above the code's bottom and 4 GHz
# below its top, so the code whose frequency there is nearest 123.5 GHz has the most room on
# both sides of 121 to 125 GHz. The bank of the extracted core steps by about 0.55 GHz a code.
TARGET = 123.5e9
TUNE_ENDS = (0.2, 1.6)
# The ends lie off the varactor's C-V step and settle sooner than mid-tune, so their settled runs
# stop at 2.4 ns. There the last two windows agree within 4.2 MHz (ss_cold, TUNE 1.6 V). At ff_hot
# the core's rail still recovers from the start at 2.4 ns (11.1 MHz between the windows at TUNE
# 1.6 V), and such an end runs again to 2.9 ns.
END_STOP = 2.4e-9
STEP = 0.55e9
TRIES = 4


def tank_noise_density(session, tune=0.9, code=3):
    """Noise current density across the tank at the operating point, referred by .noise to a probe across it."""
    body = "\n".join([
        board(session, tune=tune, code=code),
        "Iprobe xdut.basen xdut.basep dc 0 ac 1",
        ".control",
        "op",
        f"noise v(xdut.basep, xdut.basen) Iprobe lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
        "setplot noise1",
        "let density = inoise_spectrum",
        "echo \"tank_current_noise $&density\"",
        ".endc",
    ])
    log = session.run("tank_noise", body)
    return echoed(log, "tank_current_noise")


def echoed(log, name):
    """The one number that a deck echoed after name."""
    found = re.findall(rf"^{name} (\S+)", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the log holds {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {found[0]}") from None


def saved(vector):
    """The save name of a vector written as v(node), i(source) or @device[quantity]."""
    if vector.startswith("@"):
        return vector
    kind, name = vector[0], vector[2:-1]
    return name if kind == "v" else f"{name}#branch"


def transient_control(data, stop, vectors, max_step=MAX_STEP, method="trap", options="", from_zero=False):
    """The .control block of a fixed-step transient that writes the vectors to data.

    from_zero starts every node at 0 V without an operating point, for a supply ramp from zero.
    """
    return "\n".join([
        f".option method={method} {options}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved(vector) for vector in vectors)}",
        f"tran {max_step} {stop:.6g} 0 {max_step}{' uic' if from_zero else ''}",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
    ])


@dataclass
class Run:
    """One oscillator run: the window ending at STOP, and for a settled run its last window and drift."""
    short: Oscillation
    settled: Oscillation = None
    drift: float = None

    @property
    def final(self):
        return self.settled if self.settled is not None else self.short


def corrected(record, measured, start, stop, max_step):
    """The measurement with the trapezoidal rule's frequency error taken out."""
    return replace(measured, freq=trapezoidal_frequency(record, start, stop, measured.freq, parse_time(max_step)))


def simulate(session, name, density, seed, tune, code, vcc, max_step, stop):
    """Run the enabled whole circuit from its operating point, seeded by tank noise; return the OUTP and OUTN record."""
    data = f"{name}.dat"
    body = "\n".join([
        board(session, tune=tune, code=code, vcc=vcc),
        tank_noise(density, seed),
        transient_control(data, stop, ["v(outp)", "v(outn)"], max_step=max_step),
    ])
    session.run(name, body)
    return read_wrdata(session.folder / data, stop)


def run(session, name, density, seed, tune=0.9, code=3, vcc=None, max_step=MAX_STEP, settle=False, stop=None):
    """Run the enabled whole circuit from its operating point, seeded by tank noise, and measure OUTP - OUTN.

    Every run is measured in the window ending at STOP, so short runs and the first part of settled
    runs compare alike. A settled run goes on to SETTLED_STOP and fails unless its last two windows agree.
    """
    stop = stop or (SETTLED_STOP if settle else STOP)
    data = f"{name}.dat"
    record = simulate(session, name, density, seed, tune, code, vcc, max_step, stop)
    result = Run(corrected(record, oscillation(record, "v(outp)", "v(outn)", STOP - WINDOW, STOP),
                           STOP - WINDOW, STOP, max_step))
    if settle:
        settled, result.drift = settled_oscillation(record, "v(outp)", "v(outn)", stop, WINDOW, SETTLED_DRIFT)
        result.settled = corrected(record, settled, stop - WINDOW, stop, max_step)
        print(f"{name}: settled at {result.settled.freq / 1e9:.4f} GHz after a "
              f"{(result.settled.freq - settled.freq) / 1e6:+.1f} MHz trapezoidal correction, {result.drift / 1e6:+.1f} MHz over the "
              f"last two windows, {(result.settled.freq - result.short.freq) / 1e6:+.1f} MHz from the "
              f"window ending at {STOP * 1e9:.1f} ns", flush=True)
    (session.folder / data).unlink()
    return result


def settled_run(session, name, density, seed, stop, tune=0.9, code=3, final=SETTLED_STOP):
    """A settled run that stops at stop, or, where its last two windows still disagree there, a second
    run of the same deck that goes on to final. The second must agree within the same limit."""
    try:
        return run(session, name, density, seed, tune=tune, code=code, settle=True, stop=stop)
    except NotSettled as error:
        print(f"{name}: {error}; running again to {final * 1e9:.1f} ns", flush=True)
        (session.folder / f"{name}.dat").unlink(missing_ok=True)
    return run(session, f"{name}_long", density, seed, tune=tune, code=code, settle=True, stop=final)


def band_ends(session, density, seed, code, stop=END_STOP, final=SETTLED_STOP):
    """Settled runs of one code at the tune ends, TUNE 0.2 and 1.6 V, keyed by the tune voltage."""
    return {tune: settled_run(session, f"tune_{tune:.2f}", density, seed, stop, tune=tune, code=code, final=final)
            for tune in TUNE_ENDS}


def late_run(session, name, density, seed, tune=0.9, code=3, vcc=None, max_step=MAX_STEP):
    """A run for a code that still grows at STOP, measured only in its last window before SETTLED_STOP,
    which must agree with the window before it."""
    record = simulate(session, name, density, seed, tune, code, vcc, max_step, SETTLED_STOP)
    late, _ = settled_oscillation(record, "v(outp)", "v(outn)", SETTLED_STOP, WINDOW, SETTLED_DRIFT)
    (session.folder / f"{name}.dat").unlink()
    return corrected(record, late, SETTLED_STOP - WINDOW, SETTLED_STOP, max_step)


def pick_code(session, density, seed, vcc=None, settle=False, max_step=MAX_STEP):
    """Start at code 3 and move by the known step until TUNE 0.9 V sits near the target.

    With settle set, every run after the first goes on until settled. The search mostly ends on
    the code it moved to, so the caller can take that run as its settled one at 0.9 V.
    """
    code, tried, silent = 3, {}, []
    for attempt in range(TRIES):
        try:
            result = run(session, f"coarse_code{code}", density, seed + code, tune=0.9, code=code, vcc=vcc,
                         max_step=max_step, settle=settle and attempt > 0)
        except NoOscillation as error:
            # Try code 0 next, because it carries no switched bank loss and so starts wherever any code does.
            print(f"coarse: code {code} at 0.9 V gives no steady oscillation by {STOP * 1e9:.1f} ns: {error}", flush=True)
            silent.append(code)
            (session.folder / f"coarse_code{code}.dat").unlink(missing_ok=True)
            if code == 0 or 0 in tried:
                break
            code = 0
            continue
        tried[code] = result
        print(f"coarse: code {code} at 0.9 V gives {result.short.freq / 1e9:.3f} GHz", flush=True)
        move = round((result.short.freq - TARGET) / STEP)
        following = min(7, max(0, code + move))
        if following == code or following in tried or following in silent:
            break
        code = following
    if not tried:
        raise MeasurementError(f"no band code oscillates at TUNE 0.9 V (tried {', '.join(map(str, silent))})")
    code = min(tried, key=lambda key: abs(tried[key].short.freq - TARGET))
    return code, tried[code]
