"""Synthetic run folders for the detector post script tests."""

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = 1e9
STOP = 3e-9
WINDOW = 2e-9
POINTS = ((-10, 0.0), (0, 0.5), (3, -0.8))


def amplitude(dbm):
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def write_record(path, dbm, test, scale=1.0, end=STOP, nan=False, ramp=0.0, begin=STOP - 2 * WINDOW):
    """A record over the window and the one before it; ramp is the rise of TEST from one window to the next."""
    time = np.linspace(begin, end, 161)
    peak = 0.0 if dbm is None else amplitude(dbm) * scale
    vdiff = 0.01 + peak * np.cos(2 * np.pi * FREQUENCY * time + 0.3) + 0.1 * peak * np.cos(4 * np.pi * FREQUENCY * time)
    vtest = test + 1e-4 * np.sin(2 * np.pi * FREQUENCY * time) + ramp * (time - (STOP - WINDOW)) / WINDOW
    if nan:
        vdiff[40] = np.nan
    rows = "".join(f" {t:.10e} {v:.10e} {w:.10e} \n" for t, v, w in zip(time, vdiff, vtest))
    path.write_text(" time              vdiff             v(test)          \n" + rows)


def write_case(name, errors=None, scaled=None, log="", skip=None, truncate=None, nan=None, outside=None,
               unsettled=None, late=None):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    print(f"make_cases: writing {folder}")
    (folder / "run.log").write_text("Circuit: detector case\n" + log + "Note: Simulation executed from .control section\n")
    manifest = ["# file stop_s window_s frequency_hz setting_dbm", f"detector_off {STOP} {WINDOW} {FREQUENCY} off"]
    write_record(folder / "detector_off", None, 1.0)
    for index, (dbm, error) in enumerate(POINTS):
        if errors is not None:
            error = errors[index]

        # Place the reading where the curve p_dbm = -12 + 100 * delta_v gives dbm plus the error
        delta = (dbm + error + 12) / 100
        if outside == index:
            delta = 0.25
        manifest.append(f"detector_p{index} {STOP} {WINDOW} {FREQUENCY} {dbm}")
        if skip == index:
            continue
        write_record(folder / f"detector_p{index}", dbm, 1.0 + delta,
                     scale=np.sqrt(2) if scaled == index else 1.0,
                     end=STOP - 0.01 * WINDOW if truncate == index else STOP, nan=nan == index,
                     ramp=0.05 * delta if unsettled == index else 0.0,
                     begin=STOP - WINDOW if late == index else STOP - 2 * WINDOW)
    (folder / "detector_runs.txt").write_text("\n".join(manifest) + "\n")


def main():
    # Write the curve
    (HERE / "curve.csv").write_text(
        "# curve for the post script tests: p_dbm = -12 + 100 * delta_v\n"
        "delta_v,p_dbm\n0.00,-12\n0.05,-7\n0.10,-2\n0.15,3\n0.20,8\n")

    # Write known answers, then the cases that must fail
    write_case("known")
    write_case("known_reversed", errors=(0.0, -0.8, 0.5))
    write_case("doubled", errors=(0.0, 0.0, 0.0), scaled=1)
    write_case("missing", skip=2)
    write_case("truncated", truncate=2)
    write_case("nan", nan=1)
    write_case("aborted", log="doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22: "
                              "trouble with node xdet.base1\ntran simulation(s) aborted\n")
    write_case("outside", outside=2)
    write_case("unsettled", unsettled=1)
    write_case("late", late=0)


if __name__ == "__main__":
    main()
