"""Start-up of the whole circuit from enable."""
from . import oscillator
from .board import EDGE, board, tank_tones
from .record import read_wrdata
from .waveform import fundamental, settling_time, window

ENABLE_AT = 0.2e-9
STOP = 20e-9
FINAL = 2e-9
# Amplitude-only run, so a 0.2 ps maximum step is enough.
MAX_STEP = "0.2p"


def enable_settling(session, name, density, seed, stop=STOP, max_step=MAX_STEP, options=""):
    """Time from the EN edge to 90% of the final output amplitude, the final amplitude and the common-mode ratio.

    The final amplitude is the mean over the last 2 ns, because self-heating settles in about 5 ns.
    The tank noise runs from the EN edge to the end, so the oscillation grows from it and not
    from the solver's own error.
    """
    data = f"{name}.dat"
    body = "\n".join([
        board(session, tune=0.9, code=3, enable_at=ENABLE_AT),
        tank_tones(density, seed, start=ENABLE_AT),
        oscillator.transient_control(data, stop, ["v(outp)", "v(outn)"], max_step=max_step, options=options),
    ])
    session.run(name, body)
    record = read_wrdata(session.folder / data, stop)
    difference = record.difference("v(outp)", "v(outn)")
    delay, final, freq = settling_time(record.time, difference, ENABLE_AT + EDGE / 2, stop - FINAL, stop)
    common_time, common = window(record.time, record.common("v(outp)", "v(outn)"), stop - FINAL, stop)
    common_amplitude = fundamental(common_time, common, freq, common_time[0], common_time[-1])
    (session.folder / data).unlink()
    return delay, final, common_amplitude / final
