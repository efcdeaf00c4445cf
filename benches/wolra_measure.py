# =============================================================================
# wolra_measure.py  Waveform measurements for the WOLRA benches
# =============================================================================

import math

import numpy as np

THREE_DB = 10 ** (-3 / 20)
integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    """A waveform is missing, garbled or does not cover what is measured."""


# -----------------------------------------------------------------------------
# ngspice raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """The vectors of a binary or ASCII ngspice raw file, as {lower-case name: array}."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    names, points, count, offset, binary = [], None, None, 0, None
    lines = iter(data.split(b"\n"))
    for line in lines:
        offset += len(line) + 1
        text = line.decode("ascii", "replace").strip()
        key, _, value = text.partition(":")
        if key == "Flags" and "complex" in value:
            raise MeasureError(f"{path}: complex data, a transient was expected")
        elif key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            for _ in range(count or 0):
                fields = next(lines)
                offset += len(fields) + 1
                parts = fields.decode("ascii", "replace").split()
                if len(parts) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields!r}")
                names.append(parts[1].lower())
        elif key in ("Binary", "Values"):
            binary = key == "Binary"
            break
    if binary is None or not names or not points or count != len(names):
        raise MeasureError(f"{path}: not an ngspice raw file with data")
    if binary:
        size = points * count * 8
        block = data[offset:offset + size]
        if len(block) != size:
            raise MeasureError(f"{path}: {len(block)} bytes of data where {size} were announced")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        numbers = data[offset:].split()
        try:
            rows = [float(word) for index, word in enumerate(numbers) if index % (count + 1)]
        except ValueError:
            raise MeasureError(f"{path}: garbled values") from None
        if len(rows) != points * count:
            raise MeasureError(f"{path}: {len(rows)} values where {points * count} were announced")
        values = np.array(rows).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: values that are not finite")
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(vectors[names[0]]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase")
    return vectors


def vector(vectors, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"no vector {name} (there are {len(vectors)})")


# -----------------------------------------------------------------------------
# Edges and levels
# -----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def corner_mhz(time, current, start, period, step=0.1e-9, padding=16):
    """The -3 dB frequency of one period of a pin current, in MHz.

    The current is resampled on a uniform grid over [start, start + period),
    its mean removed, zero-padded to padding times its length, and the highest
    frequency whose magnitude is within 3 dB of the largest is returned.
    """
    if period <= 0 or start < time[0] or start + period > time[-1] + step / 2:
        raise MeasureError(f"window {start:.4g} s + {period:.4g} s lies outside the run")
    count = int(round(period / step))
    grid = start + step * np.arange(count)
    samples = np.interp(grid, time, current)
    scale = np.abs(samples).sum()
    samples = samples - samples.mean()
    magnitude = np.abs(np.fft.rfft(samples, count * padding))
    if not magnitude.max() > 1e-9 * scale:
        raise MeasureError("the current is constant over the window")
    frequency = np.fft.rfftfreq(count * padding, step)
    return float(frequency[magnitude >= THREE_DB * magnitude.max()].max() / 1e6)


def hf_share_pct(time, current, start, period, cutoff=10e6, step=0.1e-9):
    """Share of the spectral energy of one period of a pin current above cutoff, in %.

    The current is resampled and its mean removed as in corner_mhz; the energy
    of each one-sided bin is weighted as Parseval's relation asks.
    """
    if period <= 0 or start < time[0] or start + period > time[-1] + step / 2:
        raise MeasureError(f"window {start:.4g} s + {period:.4g} s lies outside the run")
    count = int(round(period / step))
    samples = np.interp(start + step * np.arange(count), time, current)
    scale = np.abs(samples).sum()
    samples = samples - samples.mean()
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(count + 1) // 2] *= 2
    if not np.sqrt(power.sum()) > 1e-9 * scale:
        raise MeasureError("the current is constant over the window")
    frequency = np.fft.rfftfreq(count, step)
    return float(100 * power[frequency > cutoff].sum() / power.sum())


def bounce_mv(time, nodes, reference, stop):
    """Largest deviation of any node from its own level at reference, over [reference, stop], in mV."""
    if not time[0] <= reference < stop <= time[-1]:
        raise MeasureError(f"bounce window {reference:.4g} s to {stop:.4g} s is empty or outside the run")
    inside = (time > reference) & (time < stop)
    deviations = []
    for node in nodes:
        before = level_at(time, node, reference)
        window = np.concatenate(([level_at(time, node, stop)], node[inside]))
        deviations.append(float(np.abs(window - before).max()) * 1e3)
    return worst(deviations)


def quiet_supplies(wave, starts, period, margin):
    """Supply figures of a quiet walk whose words start at starts.

    The bounce reference lies margin before the first word, and its window
    ends with the last word. Returns pins_mhz (VDDS and VSS pin currents),
    bounce_mv (die-side VDDD, VDDS, VDDA and VSS) and hf_pct (every pin), each
    the worst over pins and words, and hf_by_pin for the log.
    """
    starts = sorted(starts)
    if not starts:
        raise MeasureError("no quiet word to measure")
    time = vector(wave, "time")
    currents = {pin: vector(wave, f"i(v{pin})") for pin in ("vddd", "vdds", "vdda", "vss")}
    nodes = [vector(wave, pin) for pin in ("vddd", "vdds", "vdda", "vss")]
    hf_by_pin = {pin: worst(hf_share_pct(time, current, start, period) for start in starts)
                 for pin, current in currents.items()}
    return {
        "pins_mhz": worst(corner_mhz(time, currents[pin], start, period)
                          for pin in ("vdds", "vss") for start in starts),
        "bounce_mv": bounce_mv(time, nodes, starts[0] - margin, starts[-1] + period),
        "hf_pct": worst(hf_by_pin.values()),
        "hf_by_pin": hf_by_pin,
    }


def energy_pj(time, pins, start, period):
    """Energy drawn through the given (voltage, current) pins over one window, in pJ."""
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = sum(np.interp(grid, time, volts) * np.interp(grid, time, amps) for volts, amps in pins)
    return float(integrate(power, grid) * 1e12)


def worst(values, larger_is_worse=True):
    """The worst of a list of figures; an empty list or a NaN is an error."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError(f"cannot take the worst of {values}")
    return max(values) if larger_is_worse else min(values)


# -----------------------------------------------------------------------------
# Words
# -----------------------------------------------------------------------------

def strobed_words(time, strobe, data, address, threshold, delay):
    """(strobe time, address, value) for every rising strobe, sampled delay after it."""
    words = []
    for edge in crossings(time, strobe, threshold, True):
        when = edge + delay
        bits = [level_at(time, line, when) > threshold for line in data]
        value = sum(bit << index for index, bit in enumerate(bits))
        place = sum((level_at(time, line, when) > threshold) << index for index, line in enumerate(address))
        words.append((float(edge), place, value))
    return words


def count_errors(expected, received):
    """Bits of the expected {key: (value, width)} that are missing or wrong in {key: value}."""
    errors = 0
    for key, (value, width) in expected.items():
        if key not in received:
            errors += width
        else:
            errors += bin((value ^ received[key]) & ((1 << width) - 1)).count("1")
    return errors


def settle_time(time, signal, threshold, start, stop, correct_high):
    """Time from start until the signal last crosses into its correct level before stop.

    NaN where it is on the wrong side at stop.
    """
    if (level_at(time, signal, stop) > threshold) != correct_high:
        return math.nan
    edges = crossings(time, signal, threshold, correct_high)
    edges = edges[(edges >= start) & (edges <= stop)]
    return float(edges[-1] - start) if len(edges) else 0.0
