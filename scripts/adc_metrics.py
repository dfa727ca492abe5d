import math
import re
from fractions import Fraction

import numpy as np

BITS = 10
CODES = 1 << BITS
PLATES = BITS + 1  # b0 .. b9, then bt
FULL_SCALE_AMPLITUDE = (CODES - 1) / 2
ECHO = 60  # characters of a bad line quoted in an error

INTEGER = re.compile(r"^[+-]?\d+$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


# READERS

def _records(text, keyword):
    """Yields (where, fields after the index) for each record line, checking the index order."""
    expected = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = f"line {number} ({stripped[:ECHO]})"
        fields = stripped.split()
        if fields[0] != keyword:
            raise ValueError(f"{where}: expected a '{keyword}' line")
        if len(fields) < 2 or not INTEGER.match(fields[1]):
            raise ValueError(f"{where}: the index is missing or not an integer")
        index = int(fields[1])
        if index != expected:
            raise ValueError(f"{where}: index {index} where {expected} was expected")
        expected += 1
        yield where, fields[2:]
    if expected == 0:
        raise ValueError(f"no '{keyword}' lines")


def read_draws(text):
    """Returns one list of 11 capacitances in fF (b0 .. b9, bt) per mismatch draw."""
    draws = []
    for where, fields in _records(text, "draw"):
        if len(fields) != PLATES:
            raise ValueError(f"{where}: {len(fields)} capacitances where {PLATES} were expected")
        caps = []
        for field in fields:
            if not NUMBER.match(field):
                raise ValueError(f"{where}: '{field}' is not a number")
            value = float(field)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{where}: capacitance '{field}' is not positive")
            caps.append(value)
        draws.append(caps)
    return draws


def read_tones(text):
    """Returns one (bin, codes) pair per draw, with codes as a list of integers in sample order."""
    tones = []
    length = None
    for where, fields in _records(text, "tone"):
        if len(fields) < 2:
            raise ValueError(f"{where}: the bin or the codes are missing")
        for field in fields:
            if not INTEGER.match(field):
                raise ValueError(f"{where}: '{field}' is not an integer")
        bin_index = int(fields[0])
        codes = [int(field) for field in fields[1:]]
        count = len(codes)
        if count < 4 or count & (count - 1):
            raise ValueError(f"{where}: {count} codes, which is not a power of two")
        if length is not None and count != length:
            raise ValueError(f"{where}: {count} codes where the first line had {length}")
        length = count
        if not 0 < bin_index < count // 2:
            raise ValueError(f"{where}: bin {bin_index} is outside 1 .. {count // 2 - 1}")
        if math.gcd(bin_index, count) != 1:
            raise ValueError(f"{where}: bin {bin_index} shares a factor with {count}, so the tone is not coherent")
        for code in codes:
            if not 0 <= code < CODES:
                raise ValueError(f"{where}: code {code} is outside 0 .. {CODES - 1}")
        tones.append((bin_index, codes))
    return tones


# LINEARITY

def transition_levels(caps, vref=1.0):
    """Returns T(k) for k = 1 .. 1023 (element k - 1) of a bottom-plate-sampled binary SAR."""
    caps = np.asarray(caps, dtype=float)
    if caps.shape != (PLATES,) or not np.all(np.isfinite(caps)) or np.any(caps <= 0):
        raise ValueError(f"expected {PLATES} positive capacitances, got {caps.tolist()}")
    codes = np.arange(1, CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return vref * (bits @ caps[:BITS]) / caps.sum()


def _end_point_lsb(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"expected {CODES - 1} finite transition levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise ValueError("the last transition is not above the first")
    return levels, lsb


def dnl(levels):
    """Returns DNL(k) in LSB for codes k = 1 .. 1022 (element k - 1), from the end-point LSB."""
    levels, lsb = _end_point_lsb(levels)
    return np.diff(levels) / lsb - 1.0


def inl(levels):
    """Returns INL(k) in LSB for k = 1 .. 1023 (element k - 1), against the end-point line."""
    levels, lsb = _end_point_lsb(levels)
    return (levels - levels[0]) / lsb - np.arange(CODES - 1)


def _largest_magnitude_at(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty list of finite values")
    size = np.abs(values)
    ties = np.flatnonzero(size == size.max())
    # A tie of +x and -x goes to -x, so the answer does not depend on the order of the values.
    negative = ties[values[ties] < 0]
    index = int(negative[0] if negative.size else ties[0])
    return float(values[index]), index


def largest_magnitude(values):
    """Returns the value of largest magnitude with its sign (ties go to the negative value)."""
    return _largest_magnitude_at(values)[0]


def lowest(values):
    """Returns the lowest value."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty list of finite values")
    return float(values.min())


def worst_dnl(levels):
    """Returns (DNL, code) of the code whose DNL has the largest magnitude, sign kept."""
    value, index = _largest_magnitude_at(dnl(levels))
    return value, index + 1


def percentile(values, p):
    """Nearest rank: sorted ascending, element ceil(p/100 * n) - 1 (the 997th of 1000 at p = 99.7)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty list of finite values")
    if not 0 < p <= 100:
        raise ValueError(f"percentile {p} is outside (0, 100]")
    # Exact arithmetic keeps 99.7/100 * 1000 from rounding up to rank 998.
    rank = math.ceil(Fraction(str(float(p))) * values.size / 100)
    return float(np.sort(values)[rank - 1])


# SPECTRUM

def _one_sided_power(codes):
    """Returns the mean-square power of bins 0 .. N/2 of the record with its mean removed."""
    record = np.asarray(codes, dtype=float)
    count = record.size
    if record.ndim != 1 or count < 4 or count & (count - 1):
        raise ValueError(f"expected a record whose length is a power of two, got {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    spectrum = np.fft.rfft(record - record.mean())
    # Every bin below N/2 stands for itself and its mirror, the Nyquist bin has no mirror.
    power = 2.0 * np.abs(spectrum) ** 2 / count ** 2
    power[0] = 0.0
    power[-1] /= 2.0
    return power


def sndr_db(codes, bin_index):
    """Returns the SNDR in dB of a coherent tone at bin_index, every other bin 1 .. N/2 counted as noise."""
    power = _one_sided_power(codes)
    half = power.size - 1
    if not 0 < bin_index < half:
        raise ValueError(f"bin {bin_index} is outside 1 .. {half - 1}")
    signal = power[bin_index]
    noise = power[1:].sum() - signal
    if not (signal > 0 and noise > 0):
        raise ValueError("the record has no signal or no noise, so it cannot be a converted tone")
    return 10.0 * math.log10(signal / noise)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def spectrum(codes):
    """Returns (bins 1 .. N/2, power in dBFS), 0 dBFS being a sine that spans codes 0 .. 1023."""
    power = _one_sided_power(codes)[1:]
    full_scale = FULL_SCALE_AMPLITUDE ** 2 / 2
    floor = full_scale * 1e-20  # -200 dBFS keeps an empty bin plottable
    return np.arange(1, power.size + 1), 10.0 * np.log10(np.maximum(power, floor) / full_scale)
