"""Phase noise from baseband noise on the bias nodes."""
import numpy as np

from .record import MeasurementError


def partial_sensitivities(moves, shifts):
    """Frequency change per volt on each reading, holding the others, from steps that move several at once.

    moves holds one row a step, the change of every reading, and shifts the step's frequency change.
    """
    moves = np.asarray(moves, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if moves.ndim != 2 or moves.shape[0] != moves.shape[1] or shifts.shape != (moves.shape[0],):
        raise MeasurementError(f"{moves.shape} steps of the readings do not match {shifts.shape} frequency shifts")
    if not np.all(np.isfinite(moves)) or not np.all(np.isfinite(shifts)):
        raise MeasurementError("a step gave a reading or frequency that is not a number")
    if np.linalg.cond(moves) > 1e6:
        raise MeasurementError("the steps do not move the readings independently")
    return np.linalg.solve(moves, shifts)


def modulation(sensitivity, density, offset):
    """Single-sideband phase noise, as a power ratio, of a noise density modulating the frequency."""
    if density < 0 or offset <= 0:
        raise MeasurementError(f"a density of {density:g} at {offset:g} Hz gives no phase noise")
    return (sensitivity * density) ** 2 / (2 * offset ** 2)

