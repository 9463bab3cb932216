"""Two-port arithmetic, log parsers and the compression figures of the model bench."""
import math
import re

import numpy as np
from scipy.optimize import least_squares

Z0 = 50.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelBenchError(Exception):
    pass


# log parsers

def _numbers(words, line):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise ModelBenchError(f"unparsed line: {line!r}") from None


def _complex_words(words, line):
    """ngspice's echo gives a complex scalar as 're,im'."""
    values = []
    for word in words:
        parts = word.split(",")
        if len(parts) != 2:
            raise ModelBenchError(f"not a complex value {word!r} in {line!r}")
        real, imag = _numbers(parts, line)
        values.append(complex(real, imag))
    return values


def parse_bias(text):
    """Currents of the bias deck, as {step: (dac, replica, stage1, stage2)} in A, each positive."""
    steps = ["base", "4", "3", "2", "1", "0", "half", "all"]
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["bias"]:
            if len(words) != 6 or words[1] not in steps:
                raise ModelBenchError(f"unparsed line: {line!r}")
            dac, replica, stage1, stage2 = _numbers(words[2:], line)
            found[words[1]] = (dac, -replica, stage1, stage2)
    missing = [step for step in steps if step not in found]
    if missing:
        raise ModelBenchError(f"bias deck gave no currents for {', '.join(missing)}")
    for step, currents in found.items():
        if min(currents) <= 0 or any(math.isnan(value) for value in currents):
            raise ModelBenchError(f"bias deck: a current at {step} is not positive: {currents}")
    return found


def parse_blocks(text):
    """Operating points and admittance matrices of the block deck.

    Returns (currents, core, transformers): currents[setting] = (dac, replica, stage1, stage2)
    in A, core[setting] a 4 by 4 admittance matrix of the ports b1, c1, b2, c2, and
    transformers a list of three 2 by 2 matrices (input, interstage, output).
    """
    currents, core_columns, transformer_columns = {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["current"]:
            if len(words) != 6 or words[1] not in ("0", "1"):
                raise ModelBenchError(f"unparsed line: {line!r}")
            dac, replica, stage1, stage2 = _numbers(words[2:], line)
            currents[int(words[1])] = (dac, -replica, -stage1, -stage2)
        elif words[:1] == ["core"]:
            if len(words) != 7 or words[1] not in ("0", "1") or words[2] not in ("1", "2", "3", "4"):
                raise ModelBenchError(f"unparsed line: {line!r}")
            core_columns[(int(words[1]), int(words[2]))] = _complex_words(words[3:], line)
        elif words[:1] == ["transformer"]:
            if len(words) != 8 or words[1] not in ("5", "6", "7", "8", "9", "10"):
                raise ModelBenchError(f"unparsed line: {line!r}")
            transformer_columns[int(words[1])] = _complex_words(words[2:], line)

    if sorted(currents) != [0, 1]:
        raise ModelBenchError("block deck gave no operating point for both settings")
    for setting, values in currents.items():
        if min(values) <= 0 or any(math.isnan(value) for value in values):
            raise ModelBenchError(f"block deck: a current at setting {setting} is not positive: {values}")
    core = {}
    for setting in (0, 1):
        columns = [core_columns.get((setting, port)) for port in (1, 2, 3, 4)]
        if None in columns:
            raise ModelBenchError(f"block deck gave no core admittance for setting {setting}")
        core[setting] = np.array(columns).T
    columns = [transformer_columns.get(port) for port in range(5, 11)]
    if None in columns:
        raise ModelBenchError("block deck gave no admittance for every transformer port")
    full = np.array(columns).T
    transformers = [full[2 * k:2 * k + 2, 2 * k:2 * k + 2] for k in range(3)]
    for matrix in [*core.values(), *transformers]:
        if not np.all(np.isfinite(matrix)):
            raise ModelBenchError("block deck: an admittance is not finite")
    return currents, core, transformers


def parse_compression(text):
    """(drive amplitude in V, fundamental at the output in V) pairs, in drive order."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["drive"]:
            if len(words) != 4:
                raise ModelBenchError(f"unparsed line: {line!r}")
            drive, cosine, sine = _numbers(words[1:], line)
            points.append((drive, math.hypot(cosine, sine)))
    if len(points) < 4:
        raise ModelBenchError(f"compression deck gave {len(points)} drive levels, at least 4 are needed")
    drives = [drive for drive, _ in points]
    if drives != sorted(drives) or drives[0] <= 0:
        raise ModelBenchError("compression deck: drive levels out of order")
    return points


def amplifier_1db_point(text):
    """Input 1 dB point (dBm) and small-signal gain (dB) from the 'drive' lines of a compression deck."""
    points = power_points(parse_compression(text))
    return input_1db_point(points), points[0][1] - points[0][0]


def parse_noise(text, kelvin=290.0, tolerance=0.5):
    """Noise factors of the noise deck as {(setting, stage): factor}, sources checked at 290 K."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["noise"]:
            if len(words) != 5 or words[1] not in ("0", "1") or words[2] not in ("1", "2"):
                raise ModelBenchError(f"unparsed line: {line!r}")
            factor, source_kelvin = _numbers(words[3:], line)
            if not abs(source_kelvin - kelvin) < tolerance:
                raise ModelBenchError(f"the source resistor is at {source_kelvin} K, not {kelvin} K: {line!r}")
            if not factor >= 1:
                raise ModelBenchError(f"a noise factor below 1: {line!r}")
            found[(int(words[1]), int(words[2]))] = factor
    missing = [key for key in ((0, 1), (0, 2), (1, 1), (1, 2)) if key not in found]
    if missing:
        raise ModelBenchError(f"noise deck gave no noise factor for {missing}")
    return found


def output_impedance(abcd, source):
    a, b, c, d = abcd.ravel()
    return (b + d * source) / (a + c * source)


def input_impedance(abcd, load):
    a, b, c, d = abcd.ravel()
    return (a * load + b) / (c * load + d)


def voltage_gain(abcd, source, load):
    """Output voltage over the source's open-circuit voltage, source and load impedances given."""
    a, b, c, d = abcd.ravel()
    return load / (a * load + b + source * (c * load + d))


def parse_figures(text, names):
    """'name = number' lines, every one of names required, a later line wins."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelBenchError(f"unparsed line: {line!r}") from None
    missing = [name for name in names if name not in found or math.isnan(found[name])]
    if missing:
        raise ModelBenchError(f"no value for {', '.join(missing)}")
    return found


def parse_sweep(text, count, z0=Z0):
    """(input dBm, output dBm) of the model's 'point' lines, exactly count of them."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            if len(words) != 3:
                raise ModelBenchError(f"unparsed line: {line!r}")
            amplitude_in, amplitude_out = _numbers(words[1:], line)
            if amplitude_in <= 0 or amplitude_out <= 0:
                raise ModelBenchError(f"a sweep amplitude is not positive: {line!r}")
            points.append((dbm(amplitude_in, z0), dbm(amplitude_out, z0)))
    if len(points) != count:
        raise ModelBenchError(f"the model gave {len(points)} of {count} sweep points")
    return points


# two-ports

def y_to_abcd(y):
    y = np.asarray(y, dtype=complex)
    if y.shape != (2, 2) or y[1, 0] == 0:
        raise ModelBenchError("an admittance matrix with no forward transfer has no chain matrix")
    return np.array([[-y[1, 1], -1], [-np.linalg.det(y), -y[0, 0]]]) / y[1, 0]


def chain(*matrices):
    total = np.eye(2, dtype=complex)
    for matrix in matrices:
        total = total @ matrix
    return total


def s21(abcd, z0=Z0):
    a, b, c, d = abcd.ravel()
    return 2 / (a + b / z0 + c * z0 + d)


def s21_db(abcd, z0=Z0):
    return 20 * math.log10(abs(s21(abcd, z0)))


def interpolate(low, high, current_low, current_high, current):
    """Linear in the stage current, so in gm."""
    if current_high == current_low:
        raise ModelBenchError("two equal currents cannot be interpolated")
    weight = (current - current_low) / (current_high - current_low)
    return low + weight * (high - low)


# compression

def dbm(amplitude, z0=Z0):
    """Power of a sine of this peak amplitude across z0, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * z0) / 1e-3)


def rapp(linear, saturation, smoothness):
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def fit_rapp(points):
    """Saturation (V) and smoothness of the Rapp law through (drive, output) points.

    The small-signal gain is taken from the smallest drive, so the law is written on the
    linear output amplitude. The law is held to the measured 1 dB point, interpolated in
    log amplitude between the two drives around it, and the smoothness is fitted to the
    rest. Two parameters cannot follow a soft bipolar stage everywhere, and a free fit
    missed the 1 dB point by 0.06 dB of compression, 0.4 dB at the input.
    """
    drives = np.array([drive for drive, _ in points])
    outputs = np.array([output for _, output in points])
    gain = outputs[0] / drives[0]
    linear = gain * drives
    compression_db = 20 * np.log10(outputs / linear)
    below = np.nonzero(compression_db <= -1)[0]
    if not len(below):
        raise ModelBenchError(f"the drives compress the stage by {-compression_db.min():.2f} dB only, "
                              "too little to fit a compression law")
    k = below[0]
    fraction = (compression_db[k - 1] + 1) / (compression_db[k - 1] - compression_db[k])
    anchor = math.exp(math.log(linear[k - 1]) + fraction * math.log(linear[k] / linear[k - 1]))

    def saturation(smoothness):
        return anchor / (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))

    def residual(values):
        smoothness = math.exp(values[0])
        return 20 * np.log10(rapp(linear, saturation(smoothness), smoothness) / linear) - compression_db

    fit = least_squares(residual, [0.0], bounds=([math.log(0.1)], [math.log(20.0)]))
    if not fit.success:
        raise ModelBenchError(f"compression fit failed: {fit.message}")
    smoothness = math.exp(fit.x[0])
    return float(saturation(smoothness)), float(smoothness), float(np.max(np.abs(fit.fun)))


def power_points(points, z0=Z0):
    """(input dBm, output dBm) of (drive, output) amplitude pairs, drive being the available amplitude."""
    return [(dbm(drive, z0), dbm(output, z0)) for drive, output in points]


def rapp_1db_amplitude(saturation, smoothness):
    """Linear output amplitude at which the Rapp law is 1 dB down."""
    return saturation * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))


def cascade_output(amplitude, stage1_gain, stage1_law, s21_magnitude, stage2_law):
    """Output amplitude of two Rapp stages in cascade.

    stage1_gain is the linear stage-1 output amplitude per unit of input amplitude, and
    stage 1's compression scales the drive of stage 2 by the same factor.
    """
    stage1_linear = stage1_gain * amplitude
    factor = rapp(stage1_linear, *stage1_law) / stage1_linear if stage1_linear > 0 else 1.0
    return rapp(s21_magnitude * amplitude * factor, *stage2_law)


def input_1db_point(points, small_signal_db=None):
    """Input power (dBm) at which the gain has fallen 1 dB below its small-signal value.

    points are (input dBm, output dBm) in any order. The small-signal gain is small_signal_db
    where given, or else the gain at the lowest input. The crossing is interpolated linearly
    in dB between the two sweep points around it.
    """
    if len(points) < 3:
        raise ModelBenchError("a compression sweep needs at least three points")
    ordered = sorted(points)
    inputs = [pin for pin, _ in ordered]
    if len(set(inputs)) != len(inputs):
        raise ModelBenchError("a compression sweep with repeated input powers")
    if any(math.isnan(value) for point in ordered for value in point):
        raise ModelBenchError("a compression sweep with a missing value")
    gains = [pout - pin for pin, pout in ordered]
    target = (gains[0] if small_signal_db is None else small_signal_db) - 1
    if gains[0] <= target:
        raise ModelBenchError(f"the gain at the lowest input is already {gains[0] - target - 1:.2f} dB "
                              "off its small-signal value")
    for k in range(1, len(ordered)):
        if gains[k] <= target:
            fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
            return inputs[k - 1] + fraction * (inputs[k] - inputs[k - 1])
    raise ModelBenchError(f"the gain fell by {target + 1 - min(gains):.2f} dB only over the sweep")
