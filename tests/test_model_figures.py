import math
import pathlib
import random
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from model_figures import (ModelBenchError, amplifier_1db_point, cascade_output, chain, dbm,  # noqa: E402
                           fit_rapp, input_1db_point, input_impedance, interpolate, output_impedance,
                           parse_bias, parse_blocks, parse_figures, parse_noise, parse_sweep, power_points,
                           rapp, rapp_1db_amplitude, s21, s21_db, voltage_gain, y_to_abcd)


def series(resistance):
    return np.array([[1, -1], [-1, 1]]) / resistance


def amplifier(gm, conductance=1 / 50):
    return np.array([[conductance, 0], [gm, conductance]], dtype=complex)


# two-ports

def test_series_resistor_chain_matrix():
    assert np.allclose(y_to_abcd(series(20.0)), [[1, 20], [0, 1]])


def test_series_resistor_s21():
    # 50 ohm in series between 50 ohm ports passes 2/3 of the voltage
    assert s21_db(y_to_abcd(series(50.0))) == pytest.approx(20 * math.log10(2 / 3), abs=1e-9)


def test_two_resistors_add():
    two = chain(y_to_abcd(series(50.0)), y_to_abcd(series(50.0)))
    assert s21_db(two) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_amplifier_inverts():
    # matched at both ends, V1 = Vs/2 and V2 = -gm 25 V1, so S21 = -25 gm
    value = s21(y_to_abcd(amplifier(0.04)))
    assert value.real == pytest.approx(-1.0, abs=1e-9)
    assert value.imag == pytest.approx(0.0, abs=1e-9)


def test_matched_amplifiers_multiply():
    total = chain(y_to_abcd(amplifier(0.04)), y_to_abcd(amplifier(0.02)))
    assert s21(total) == pytest.approx(complex(0.5, 0.0), abs=1e-9)


def test_order_of_blocks_matters():
    # an amplifier with a 20 ohm output ahead of a series 50 ohm, and the other way round
    weak = amplifier(0.04, 1 / 20)
    ahead = s21(chain(y_to_abcd(weak), y_to_abcd(series(50.0))))
    behind = s21(chain(y_to_abcd(series(50.0)), y_to_abcd(weak)))
    # ahead: V1 = Vs 20/70, node = -gm V1 (20 || 100), V2 = node / 2
    assert ahead == pytest.approx(-2 * 0.04 * (20 * 100 / 120) / 2 * 20 / 70, rel=1e-9)
    # behind: V1 = Vs 20/120, V2 = -gm V1 (20 || 50)
    assert behind == pytest.approx(-2 * 0.04 * (20 * 50 / 70) * 20 / 120, rel=1e-9)


def test_no_forward_transfer_fails():
    with pytest.raises(ModelBenchError):
        y_to_abcd(np.array([[1e-3, 0], [0, 1e-3]]))


def test_output_impedance():
    assert output_impedance(y_to_abcd(series(30.0)), 50.0) == pytest.approx(80.0)
    assert output_impedance(y_to_abcd(amplifier(0.04, 1 / 70)), 50.0) == pytest.approx(70.0)


def test_input_impedance():
    assert input_impedance(y_to_abcd(series(30.0)), 50.0) == pytest.approx(80.0)
    # a shunt 100 ohm behind a series 30 ohm, into 100 ohm
    shunt = np.array([[1, 0], [1 / 100, 1]])
    assert input_impedance(chain(y_to_abcd(series(30.0)), shunt), 100.0) == pytest.approx(80.0)


def test_voltage_gain():
    # a divider: 50 ohm source, series 30 ohm, 20 ohm load
    assert voltage_gain(y_to_abcd(series(30.0)), 50.0, 20.0) == pytest.approx(20 / 100)
    # between 50 ohm ports the gain to the load is half of S21
    block = chain(y_to_abcd(amplifier(0.04, 1 / 70)), y_to_abcd(series(20.0)))
    assert voltage_gain(block, 50.0, 50.0) == pytest.approx(s21(block) / 2)


def test_interpolate_in_current():
    low, high = np.array([1.0, 2.0]), np.array([3.0, 6.0])
    assert np.allclose(interpolate(low, high, 2e-3, 4e-3, 3e-3), [2.0, 4.0])
    assert np.allclose(interpolate(low, high, 2e-3, 4e-3, 5e-3), [4.0, 8.0])
    with pytest.raises(ModelBenchError):
        interpolate(low, high, 2e-3, 2e-3, 3e-3)


# compression

def sweep(gain, saturation, smoothness, start=-45.0, step=0.5, count=81):
    points = []
    for k in range(count):
        pin = start + step * k
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
        points.append((pin, dbm(rapp(gain * amplitude, saturation, smoothness))))
    return points


def test_dbm():
    # 0.316 V peak across 50 ohm is 1 mW
    assert dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)


def test_input_1db_point_of_rapp_law():
    # with smoothness 1 the output is 1 dB down where (x / saturation)^2 = 10^0.1 - 1
    gain, saturation = 5.0, 0.4
    linear = saturation * math.sqrt(10 ** 0.1 - 1)
    expected = dbm(linear / gain)
    points = sweep(gain, saturation, 1.0)
    assert input_1db_point(points) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("seed", [1, 2])
def test_input_1db_point_in_any_order(seed):
    points = sweep(5.0, 0.4, 1.0)
    shuffled = points[:]
    random.Random(seed).shuffle(shuffled)
    assert input_1db_point(shuffled) == pytest.approx(input_1db_point(points), abs=1e-12)
    assert input_1db_point(points[::-1]) == pytest.approx(input_1db_point(points), abs=1e-12)


def test_input_1db_point_needs_compression():
    with pytest.raises(ModelBenchError):
        input_1db_point(sweep(5.0, 100.0, 1.0))


def test_input_1db_point_garbled():
    points = sweep(5.0, 0.4, 1.0)
    with pytest.raises(ModelBenchError):
        input_1db_point(points[:2])
    with pytest.raises(ModelBenchError):
        input_1db_point(points + [points[3]])
    broken = points[:]
    broken[10] = (broken[10][0], float("nan"))
    with pytest.raises(ModelBenchError):
        input_1db_point(broken)


def test_input_1db_point_against_small_signal_gain():
    # a soft law already compresses at the lowest input, so its gain there is not the small-signal one
    gain, saturation, smoothness = 5.0, 0.4, 0.5
    expected = dbm(rapp_1db_amplitude(saturation, smoothness) / gain)
    points = sweep(gain, saturation, smoothness)
    assert input_1db_point(points, 20 * math.log10(gain)) == pytest.approx(expected, abs=0.02)
    assert input_1db_point(points) > expected + 0.2
    with pytest.raises(ModelBenchError):
        input_1db_point(points, 20 * math.log10(gain) + 3)


def test_rapp_1db_amplitude():
    assert rapp_1db_amplitude(0.4, 1.0) == pytest.approx(0.4 * math.sqrt(10 ** 0.1 - 1))
    for smoothness in (0.5, 0.8, 2.0):
        amplitude = rapp_1db_amplitude(0.4, smoothness)
        assert 20 * math.log10(rapp(amplitude, 0.4, smoothness) / amplitude) == pytest.approx(-1.0, abs=1e-9)


def test_cascade_output():
    law = (0.4, 1.0)
    linear = (1e9, 1.0)
    # stage 1 at its 1 dB point and a linear stage 2 give the S21 less 1 dB
    amplitude = rapp_1db_amplitude(*law) / 2.0
    assert cascade_output(amplitude, 2.0, law, 6.0, linear) == pytest.approx(6.0 * amplitude * 10 ** (-1 / 20))
    # a linear stage 1 leaves stage 2 alone
    assert cascade_output(0.05, 2.0, linear, 6.0, law) == pytest.approx(rapp(0.3, *law))
    # stage 1 compression lowers the drive of stage 2
    both = cascade_output(0.05, 8.0, law, 6.0, law)
    assert both < rapp(0.3, *law)
    assert both == pytest.approx(rapp(0.3 * rapp(0.4, *law) / 0.4, *law))


def test_power_points():
    points = power_points([(math.sqrt(0.1), 1.0), (0.01, 0.1)])
    assert points[0] == pytest.approx((0.0, 10.0))
    assert points[1] == pytest.approx((-30.0, -10.0))


def drive_log(gain, saturation, smoothness, drives):
    lines = ["code = 14"]
    for drive in drives:
        output = rapp(gain * drive, saturation, smoothness)
        lines.append(f"drive {drive:.6e} {output * math.cos(1.0):.9e} {output * math.sin(1.0):.9e}")
    return "\n".join(lines) + "\n"


DECK_DRIVES = [3.162e-3, 15.85e-3, 19.95e-3, 25.12e-3, 31.62e-3, 39.81e-3, 50.12e-3, 63.10e-3, 79.43e-3, 100e-3]


def test_amplifier_1db_point_known_law():
    # with smoothness 1 the lowest drive is compressed by 0.01 dB
    gain, saturation, smoothness = 6.0, 0.3, 1.0
    ip1db, small_signal = amplifier_1db_point(drive_log(gain, saturation, smoothness, DECK_DRIVES))
    assert small_signal == pytest.approx(20 * math.log10(gain), abs=0.02)
    assert ip1db == pytest.approx(dbm(rapp_1db_amplitude(saturation, smoothness) / gain), abs=0.1)
    # twice the saturation puts the point 6 dB higher
    higher, _ = amplifier_1db_point(drive_log(gain, 2 * saturation, smoothness, DECK_DRIVES))
    assert higher - ip1db == pytest.approx(20 * math.log10(2), abs=0.1)


def test_amplifier_1db_point_from_a_run():
    # A regression test on a recorded log. The drive lines are those of compress.sp at typ
    # with the extracted core, run inside the model bench on the chain of commit e88790c
    # (Q1 at four emitters, code 14), and -20.36 dBm and 15.11 dB are what this reader gave
    # for them then. They are not the present design's figures, which the model bench
    # prints as transistor_ip1db_dbm and transistor_compress_gain_db.
    ip1db, small_signal = amplifier_1db_point((CASES / "compress_typ.log").read_text())
    assert ip1db == pytest.approx(-20.36, abs=0.01)
    assert small_signal == pytest.approx(15.11, abs=0.01)


def test_amplifier_1db_point_bad_logs():
    with pytest.raises(ModelBenchError, match="unparsed"):
        amplifier_1db_point((CASES / "compress_garbled.log").read_text())
    with pytest.raises(ModelBenchError, match="drive levels"):
        amplifier_1db_point(drive_log(6.0, 0.3, 1.0, DECK_DRIVES[:3]))
    with pytest.raises(ModelBenchError, match="order"):
        amplifier_1db_point(drive_log(6.0, 0.3, 1.0, DECK_DRIVES[::-1]))
    with pytest.raises(ModelBenchError, match="only"):
        amplifier_1db_point(drive_log(6.0, 30.0, 1.0, DECK_DRIVES))


def test_fit_rapp_recovers_the_law():
    drives = [1e-3, 10e-3, 20e-3, 40e-3, 60e-3, 90e-3, 130e-3, 190e-3]
    points = [(drive, rapp(1.4 * drive, 0.35, 0.8)) for drive in drives]
    saturation, smoothness, error = fit_rapp(points)
    assert saturation == pytest.approx(0.35, rel=0.01)
    assert smoothness == pytest.approx(0.8, rel=0.01)
    assert error < 0.01


def test_fit_rapp_refuses_a_linear_stage():
    with pytest.raises(ModelBenchError):
        fit_rapp([(drive, 1.4 * drive) for drive in (1e-3, 1e-2, 2e-2, 4e-2)])
    # 0.8 dB at the last drive is short of the 1 dB point that the law is held to
    drives = [1e-3, 1e-2, 2e-2, 4e-2]
    points = [(drive, 1.4 * drive * (1 if drive < 0.04 else 10 ** (-0.8 / 20))) for drive in drives]
    with pytest.raises(ModelBenchError, match="too little"):
        fit_rapp(points)


def test_fit_rapp_holds_the_1db_point():
    # a stage that follows tanh, which no Rapp law fits exactly
    drives = [1e-3, 40e-3, 80e-3, 120e-3, 160e-3, 200e-3, 250e-3]
    points = [(drive, 0.5 * math.tanh(2.0 * drive / 0.5)) for drive in drives]
    saturation, smoothness, _ = fit_rapp(points)
    # where the measured points cross 1 dB, interpolated in log amplitude
    gain = points[0][1] / drives[0]
    compression = [20 * math.log10(output / (gain * drive)) for drive, output in points]
    k = next(index for index, value in enumerate(compression) if value <= -1)
    fraction = (compression[k - 1] + 1) / (compression[k - 1] - compression[k])
    crossing = gain * drives[k - 1] * (drives[k] / drives[k - 1]) ** fraction
    assert rapp_1db_amplitude(saturation, smoothness) == pytest.approx(crossing, rel=1e-6)


# parsers

def test_parse_bias():
    bias = parse_bias((CASES / "model_bias.log").read_text())
    assert bias["4"] == pytest.approx((0.00218, 0.00213, 0.00455, 0.00231))
    assert len(bias) == 8


def test_parse_bias_missing_step():
    with pytest.raises(ModelBenchError, match="half"):
        parse_bias((CASES / "model_bias_missing.log").read_text())


def test_parse_bias_garbled():
    with pytest.raises(ModelBenchError, match="unparsed"):
        parse_bias((CASES / "model_bias_garbled.log").read_text())


def test_parse_blocks_places_rows_and_columns():
    currents, core, transformers = parse_blocks((CASES / "model_blocks.log").read_text())
    # the case has Y[row][column] = (10 row + column) mS at setting 0, twice that at setting 1
    assert core[0][0, 1] == pytest.approx(complex(0.012, -0.012))
    assert core[0][1, 0] == pytest.approx(complex(0.021, -0.021))
    assert core[1][2, 3] == pytest.approx(complex(0.068, -0.068))
    assert currents[1] == pytest.approx((0.0022, 0.0021, 0.0047, 0.0024))
    # interstage is ports 7 and 8
    assert transformers[1][1, 0] == pytest.approx(complex(8.7e-3, 4.35e-3))
    assert transformers[2][0, 1] == pytest.approx(complex(10.0e-3, 5.0e-3))


def test_parse_blocks_garbled():
    with pytest.raises(ModelBenchError):
        parse_blocks((CASES / "model_blocks_garbled.log").read_text())


def test_parse_blocks_missing():
    with pytest.raises(ModelBenchError, match="transformer"):
        parse_blocks((CASES / "model_blocks_missing.log").read_text())


def test_parse_noise():
    noise = parse_noise((CASES / "model_noise.log").read_text())
    assert noise[(1, 2)] == pytest.approx(3.70)
    assert noise[(0, 1)] == pytest.approx(1.80)


def test_parse_noise_hot_source():
    with pytest.raises(ModelBenchError, match="not 290"):
        parse_noise((CASES / "model_noise_hot_source.log").read_text())


def test_parse_figures():
    text = "s21_db = 15.1\ncode = 14\ns21_db = 15.2\n"
    assert parse_figures(text, ["s21_db", "code"]) == {"s21_db": 15.2, "code": 14.0}
    with pytest.raises(ModelBenchError):
        parse_figures(text, ["s21_db", "nf_db"])
    with pytest.raises(ModelBenchError):
        parse_figures("s21_db = nan\n", ["s21_db"])
    with pytest.raises(ModelBenchError):
        parse_figures("s21_db = 1.5.2\n", ["s21_db"])


def test_parse_sweep():
    text = "point 3.162277660e-01 1.000000000e+00\npoint 1e-2 4e-2\n"
    points = parse_sweep(text, 2)
    assert points[0] == pytest.approx((0.0, 10.0), abs=1e-6)
    with pytest.raises(ModelBenchError):
        parse_sweep(text, 3)
    with pytest.raises(ModelBenchError):
        parse_sweep("point 1e-2 x\n", 1)
