"""Oscillator runs read back from their records."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from vcomeas import oscillator
from vcomeas.record import MeasurementError

FREQ = 123.0e9
STEP = 0.1e-12


def write_record(path, time, swing):
    """Write OUTP and OUTN about 2.9 V as ngspice's wrdata does."""
    rows = [f"{t:.6e} {2.9 + v / 2:.9e} {2.9 - v / 2:.9e}" for t, v in zip(time, swing)]
    path.write_text("\n".join(["time v(outp) v(outn)", *rows]) + "\n")


@dataclass
class Recorder:
    """A session whose runs write a given OUTP - OUTN instead of running ngspice."""
    folder: Path
    amplitude: object
    vdd: float = 3.3
    vband: float = 1.2

    def run(self, name, body):
        time = np.arange(0.0, oscillator.SETTLED_STOP + STEP / 2, STEP)
        swing = self.amplitude(time) * np.sin(2 * np.pi * FREQ * time)
        write_record(self.folder / f"{name}.dat", time, swing)
        return ""


def late_start(time):
    """Grows until 1.6 ns, then holds 0.3 V."""
    return 0.3 * np.minimum(1.0, np.exp((time - 1.6e-9) / 0.1e-9))


def test_a_late_start_is_measured_in_the_last_window(tmp_path):
    print("a sine that settles at 1.6 ns, read at 2.9 ns")
    session = Recorder(tmp_path, late_start)
    result = oscillator.late_run(session, "late", 1e-11, 1)
    assert result.freq == pytest.approx(FREQ, rel=1e-3)
    assert result.power_dbm == pytest.approx(10 * np.log10(0.3 ** 2 / 200 / 1e-3), abs=0.05)
    assert not (tmp_path / "late.dat").exists()


def test_the_early_window_of_a_late_start_fails(tmp_path):
    print("the same sine read at 1.4 ns")
    with pytest.raises(MeasurementError, match="no oscillation"):
        oscillator.run(Recorder(tmp_path, late_start), "early", 1e-11, 1)


def test_a_run_still_growing_at_its_end_fails(tmp_path):
    print("a sine that grows through 2.9 ns")
    session = Recorder(tmp_path, lambda time: 0.3 * np.exp((time - 3.5e-9) / 0.4e-9))
    with pytest.raises(MeasurementError):
        oscillator.late_run(session, "growing", 1e-11, 1)


def test_a_missing_record_fails(tmp_path):
    print("a run that writes nothing")

    class Silent(Recorder):
        def run(self, name, body):
            return ""

    with pytest.raises(MeasurementError, match="no record"):
        oscillator.late_run(Silent(tmp_path, late_start), "silent", 1e-11, 1)


@dataclass
class Chirper(Recorder):
    """A session whose runs write a sine that climbs by 40 MHz each 0.5 ns until a given time, then holds."""
    until: float = 2.2e-9

    def run(self, name, body):
        time = np.arange(0.0, oscillator.SETTLED_STOP + STEP / 2, STEP)
        slope = 40e6 / 0.5e-9
        climbed = np.minimum(time, self.until)
        phase = 2 * np.pi * (FREQ * time + slope * (climbed ** 2 / 2 + self.until * (time - climbed)))
        swing = 0.3 * np.sin(phase)
        write_record(self.folder / f"{name}.dat", time, swing)
        self.names.append(name)
        return ""


def test_an_end_still_moving_at_its_stop_runs_again_to_the_settled_stop(tmp_path):
    print("a sine that climbs until 2.2 ns: unsettled at 2.4 ns, settled at 2.9 ns")
    session = Chirper(tmp_path, None)
    session.names = []
    result = oscillator.settled_run(session, "end", 1e-11, 1, 2.4e-9)
    assert session.names == ["end", "end_long"]
    assert abs(result.drift) < oscillator.SETTLED_DRIFT
    # the settled figure carries the trapezoidal correction of a run at the fixed step
    held = FREQ + 40e6 / 0.5e-9 * 2.2e-9
    angle = np.pi * held * STEP
    assert result.settled.freq == pytest.approx(held * np.tan(angle) / angle, abs=2e6)
    assert not list(tmp_path.glob("*.dat"))


def test_an_end_that_never_settles_fails(tmp_path):
    print("a sine that climbs through 2.9 ns")
    session = Chirper(tmp_path, None, until=10e-9)
    session.names = []
    with pytest.raises(MeasurementError, match="not settled"):
        oscillator.settled_run(session, "end", 1e-11, 1, 2.4e-9)
    assert session.names == ["end", "end_long"]


def test_a_settled_end_runs_once(tmp_path):
    print("a sine that holds from 1.0 ns")
    session = Chirper(tmp_path, None, until=1.0e-9)
    session.names = []
    oscillator.settled_run(session, "end", 1e-11, 1, 2.4e-9)
    assert session.names == ["end"]


@dataclass
class Tuned(Recorder):
    """A session whose runs write a steady sine at 120 GHz at TUNE 0.2 V and 126 GHz at TUNE 1.6 V."""

    def run(self, name, body):
        tune = re.search(r"^Vtune tune_src 0 (\S+)$", body, re.M)
        freq = {"0.2": 120e9, "1.6": 126e9}[tune[1]]
        time = np.arange(0.0, oscillator.SETTLED_STOP + STEP / 2, STEP)
        swing = 0.3 * np.sin(2 * np.pi * freq * time)
        write_record(self.folder / f"{name}.dat", time, swing)
        return ""


def test_band_ends_are_keyed_by_their_tune_voltage(tmp_path):
    print("120 GHz at TUNE 0.2 V and 126 GHz at 1.6 V, each settled at 2.4 ns")
    ends = oscillator.band_ends(Tuned(tmp_path, None), 1e-11, 1, code=3)
    assert list(ends) == [0.2, 1.6]
    assert ends[0.2].final.freq == pytest.approx(120e9, rel=2e-3)
    assert ends[1.6].final.freq == pytest.approx(126e9, rel=2e-3)
    assert ends[0.2].final.freq < ends[1.6].final.freq


@dataclass
class Banded(Recorder):
    """A session whose code search runs give a steady sine at a frequency of each code, or silence."""
    freqs: dict = None

    def run(self, name, body):
        freq = self.freqs[int(re.search(r"code(\d)", name)[1])]
        time = np.arange(0.0, oscillator.SETTLED_STOP + STEP / 2, STEP)
        swing = (0.3 if freq else 0.0) * np.sin(2 * np.pi * (freq or FREQ) * time)
        write_record(self.folder / f"{name}.dat", time, swing)
        self.names.append(name)
        return ""


def test_a_silent_first_code_sends_the_search_to_code_0(tmp_path):
    print("code 3 silent, code 0 at 119 GHz")
    session = Banded(tmp_path, None, freqs={3: None, 0: 119e9})
    session.names = []
    code, result = oscillator.pick_code(session, 1e-11, 1)
    assert code == 0
    assert session.names == ["coarse_code3", "coarse_code0"]
    assert result.short.freq == pytest.approx(119e9, rel=2e-3)
    assert not list(tmp_path.glob("*.dat"))


def test_a_search_in_which_no_code_oscillates_fails(tmp_path):
    print("codes 3 and 0 silent")
    session = Banded(tmp_path, None, freqs={3: None, 0: None})
    session.names = []
    with pytest.raises(MeasurementError, match="no band code oscillates"):
        oscillator.pick_code(session, 1e-11, 1)
    assert session.names == ["coarse_code3", "coarse_code0"]


def test_the_search_moves_by_the_known_step(tmp_path):
    print("code 3 at 125.7 GHz, four steps of 0.55 GHz above 123.5 GHz; code 7 at 123.4 GHz")
    session = Banded(tmp_path, None, freqs={3: 125.7e9, 7: 123.4e9})
    session.names = []
    code, _ = oscillator.pick_code(session, 1e-11, 1)
    assert code == 7
    assert session.names == ["coarse_code3", "coarse_code7"]


def test_a_failed_simulation_in_the_search_fails_it(tmp_path):
    print("code 3's simulation aborts")

    class Aborting(Banded):
        def run(self, name, body):
            self.names.append(name)
            raise MeasurementError("the log shows an abort: timestep too small")

    session = Aborting(tmp_path, None, freqs={})
    session.names = []
    with pytest.raises(MeasurementError, match="abort"):
        oscillator.pick_code(session, 1e-11, 1)
    assert session.names == ["coarse_code3"]
