"""The test board around the whole circuit."""
import numpy as np

from .record import MeasurementError

EDGE = 50e-12


def code_bits(code):
    if not 0 <= code <= 7:
        raise MeasurementError(f"band code {code} is outside 0 to 7")
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def level(name, node, value, resistance="1k"):
    """A DC level through a real source resistance."""
    return [f"V{name} {node}_src 0 {value}", f"R{name} {node}_src {node} {resistance}"]


def step(name, node, low, high, at, resistance="1k"):
    """A 50 ps edge through a real source resistance; 'at' of None holds the low level."""
    if at is None:
        return level(name, node, low, resistance)
    return [f"V{name} {node}_src 0 pwl(0 {low} {at:.4g} {low} {at + EDGE:.4g} {high})",
            f"R{name} {node}_src {node} {resistance}"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def board(session, tune=0.9, code=3, enable_at=0.0, select=None, vcc=None, iref=True, waves=None):
    """Sources, loads and the device: enable_at 0 starts enabled, None keeps EN low.

    waves maps 'vcc', 'iref' or 'en' to PWL points that replace that source's level.
    """
    waves = waves or {}
    supply = session.vdd if vcc is None else vcc
    bits = code_bits(code)
    lines = [f"Vsupply vcc 0 {pwl(waves['vcc']) if 'vcc' in waves else supply}"]

    # reference current into IREF
    # The pin table asks for 100 uA into the pin. The source's 1 Gohm takes under 2 nA at the pin's
    # 1.0 to 2.0 V, where 1 Mohm took 1.74 uA of the 100 uA at tt and every mirror ran 1.7% low.
    # The bench source complies up to about 3.6 V, like a tester's, so that IREF applied
    # before VCC does not drive the pin to 100 V.
    if "iref" in waves:
        lines += [f"Iref 0 iref {pwl(waves['iref'])}"]
    elif iref:
        lines += ["Iref 0 iref 100u"]
    lines += ["Rref iref 0 1g", "Dref iref ref_limit bench_diode", "Vref_limit ref_limit 0 3.0",
              ".model bench_diode d"]

    # control pins
    if "en" in waves:
        lines += [f"Ven en_src 0 {pwl(waves['en'])}", "Ren en_src en 1k"]
    elif enable_at == 0.0:
        lines += level("en", "en", supply)
    else:
        lines += step("en", "en", 0, supply, enable_at)
    lines += level("tune", "tune", tune)
    for name, bit in zip(("b2", "b1", "b0"), bits):
        lines += level(name, name, f"{bit * session.vband:.4g}")
    for name in ("det", "isns", "tune"):
        lines += level(f"sel{name}", f"tsel_{name}", supply if select == name else 0)

    # loads: 100 ohm differential, tester on TEST
    lines += ["Rload outp outn 100", "Rtester test 0 1meg", "Ctester test 0 0.2p"]
    lines += ["Xdut vcc 0 iref en tune b2 b1 b0 outp outn tsel_det tsel_isns tsel_tune test vco122"]
    return "\n".join(lines)


def tank_noise(density, seed, start=0.0, duration=50e-12, sample=0.5e-12):
    """A seeded PWL noise current across the tank for 50 ps from start, sized from its density."""
    if not np.isfinite(density) or density <= 0:
        raise MeasurementError(f"the tank noise density {density} is not a positive number")
    generator = np.random.default_rng(seed)
    count = int(round(duration / sample))
    sigma = density * np.sqrt(1 / (2 * sample))
    values = np.append(generator.normal(0, sigma, count), 0.0)
    # Start from zero, because the operating point takes the source's value at 0 s, and a kick of a
    # few microamperes there stopped it from converging at ff, 3.6 V and 27 C.
    values[0] = 0.0
    times = start + np.arange(count + 1) * sample
    if start > 0:
        times, values = np.append(0.0, times), np.append(0.0, values)
    points = " ".join(f"{time:.6g} {value:.4g}" for time, value in zip(times, values))
    return f"Inoise xdut.basep xdut.basen pwl({points})"


def tank_tones(density, seed, start=0.0, centre=123e9, span=50e9, count=101):
    """Tank noise from start on as seeded sines across the band, sized from its density.

    Sines set no breakpoints, so unlike a PWL the noise can last the whole start-up without
    resetting the integration order at every sample.
    """
    if not np.isfinite(density) or density <= 0:
        raise MeasurementError(f"the tank noise density {density} is not a positive number")
    if count < 2 or span <= 0 or span >= 2 * centre:
        raise MeasurementError(f"{count} tones across {span:g} Hz do not make a band around {centre:g} Hz")
    generator = np.random.default_rng(seed)
    spacing = span / (count - 1)
    freqs = centre - span / 2 + spacing * np.arange(count)
    # each tone carries the noise power of its slot, density^2 times the spacing
    amplitude = density * np.sqrt(2 * spacing)
    phases = generator.uniform(0, 360, count)
    return "\n".join(f"Inoise{index} xdut.basep xdut.basen sin(0 {amplitude:.4g} {freq:.6g} {start:.4g} 0 {phase:.2f})"
                     for index, (freq, phase) in enumerate(zip(freqs, phases)))
