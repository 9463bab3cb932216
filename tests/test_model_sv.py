import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from model_figures import (chain, input_impedance, interpolate, parse_figures, parse_sweep, s21_db,  # noqa: E402
                           voltage_gain, y_to_abcd)

SOURCES = [ROOT / "model/quolna_model.sv", ROOT / "rtl/cal_sar.sv", ROOT / "benches/model_tb.sv"]
FIGURES = ["model_cal_done", "model_code", "model_half", "model_range_end", "model_replica_ma",
           "model_s21_db", "model_nf_db"]

# a DAC of 1 mA and 62.5 uA steps, the replica equal to it, stage 1 at twice the replica
# Every parameter that the expected figures use is set here, since the module's defaults
# follow the design's typ run.
BIAS = {
    "REPLICA_EMITTERS": 2,
    "STAGE1_EMITTERS": 4,
    "STAGE2_EMITTERS": 2,
    "DAC_BASE_CURRENT": 1e-3,
    **{f"DAC_BIT{bit}_CURRENT": 62.5e-6 * 2 ** bit for bit in range(5)},
    "DAC_HALF_CURRENT": 31.25e-6,
    "REPLICA_SLOPE": 1.0,
    "REPLICA_OFFSET": 0.0,
    "STAGE1_RATIO": 1.0,
    "STAGE2_RATIO": 1.0,
    "STAGE1_CURRENT_LOW": 4e-3,
    "STAGE1_CURRENT_HIGH": 5e-3,
    "STAGE2_CURRENT_LOW": 1.5e-3,
    "STAGE2_CURRENT_HIGH": 2.5e-3,
    "STAGE1_NOISE_FACTOR_LOW": 1.0,
    "STAGE1_NOISE_FACTOR_HIGH": 1.0,
    "STAGE2_NOISE_FACTOR_LOW": 1.0,
    "STAGE2_NOISE_FACTOR_HIGH": 1.0,
    "TEMPERATURE": 290.0 - 273.15,
    "STAGE1_SATURATION": 10.0,
    "STAGE1_SMOOTHNESS": 1.0,
    "STAGE2_SATURATION": 10.0,
    "STAGE2_SMOOTHNESS": 1.0,
}


def series(resistance):
    return np.array([[1, -1], [-1, 1]], dtype=complex) / resistance


def stage(gm, input_conductance=1 / 50, output_conductance=1 / 80):
    return np.array([[input_conductance + 2e-3j, -1e-4j], [gm - 5e-3j, output_conductance + 3e-3j]])


def run_model(tmp_path, blocks, reference, sweep=(1e-4, 1e-3), **overrides):
    parameters = dict(BIAS, **overrides)
    for label, matrix in blocks.items():
        for row in range(2):
            for column in range(2):
                parameters[f"{label}_Y{row + 1}{column + 1}_RE"] = matrix[row, column].real
                parameters[f"{label}_Y{row + 1}{column + 1}_IM"] = matrix[row, column].imag
    (tmp_path / "model_params.svh").write_text(
        ",\n".join(f"    .{name}({value:d})" if isinstance(value, int) else f"    .{name}({value:.15e})"
                   for name, value in parameters.items()) + "\n")
    (tmp_path / "sweep.txt").write_text("".join(f"{amplitude:.15e}\n" for amplitude in sweep))
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "model_tb", "-o", str(tmp_path / "tb.vvp"),
                    *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+reference={reference}",
                           f"+sweep={tmp_path / 'sweep.txt'}"], check=True, capture_output=True, text=True)
    return parse_figures(done.stdout, FIGURES), parse_sweep(done.stdout, len(sweep))


def blocks(gain_low=0.04, gain_high=0.06):
    return {
        "STAGE1_LOW": stage(gain_low), "STAGE1_HIGH": stage(gain_high),
        "STAGE2_LOW": stage(gain_low / 2), "STAGE2_HIGH": stage(gain_high / 2),
        "INPUT": series(10.0), "INTERSTAGE": series(30.0), "OUTPUT": series(5.0),
    }


def test_calibration_and_cascade(tmp_path):
    figures, points = run_model(tmp_path, blocks(), 2.03e-3)

    # 2.03 mA lies between code 16 (2.0 mA) and code 17 (2.0625 mA), so the half unit ends on
    assert figures["model_cal_done"] == 1
    assert figures["model_code"] == 16
    assert figures["model_half"] == 1
    assert figures["model_range_end"] == 0
    assert figures["model_replica_ma"] == pytest.approx(2.03125, abs=1e-6)

    # stage 1 at 2 x 2.03125 mA, stage 2 at 1 x 2.03125 mA
    parts = blocks()
    stage1 = interpolate(parts["STAGE1_LOW"], parts["STAGE1_HIGH"], 4e-3, 5e-3, 4.0625e-3)
    stage2 = interpolate(parts["STAGE2_LOW"], parts["STAGE2_HIGH"], 1.5e-3, 2.5e-3, 2.03125e-3)
    expected = s21_db(chain(*[y_to_abcd(y) for y in (parts["INPUT"], stage1, parts["INTERSTAGE"],
                                                      stage2, parts["OUTPUT"])]))
    assert figures["model_s21_db"] == pytest.approx(expected, abs=1e-4)

    # far below saturation the output follows S21
    assert points[0][1] - points[0][0] == pytest.approx(expected, abs=1e-3)


def test_reference_beyond_the_top(tmp_path):
    figures, _ = run_model(tmp_path, blocks(), 3.5e-3)
    assert figures["model_code"] == 31
    assert figures["model_range_end"] == 1


def test_reference_below_the_bottom(tmp_path):
    figures, _ = run_model(tmp_path, blocks(), 0.9e-3)
    assert figures["model_code"] == 0
    assert figures["model_range_end"] == 1


def test_input_loss_sets_the_noise_figure(tmp_path):
    # with noiseless stages of very high gain only the input loss counts: a series R
    # between 50 ohm ports at 290 K has F = 1 + R / 50
    parts = blocks(gain_low=50.0, gain_high=60.0)
    parts["INPUT"] = series(25.0)
    figures, _ = run_model(tmp_path, parts, 2.03e-3)
    assert figures["model_nf_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-3)


def settled_chains(parts):
    """Chain matrices of the five blocks at the currents of a 2.03 mA calibration."""
    stage1 = interpolate(parts["STAGE1_LOW"], parts["STAGE1_HIGH"], 4e-3, 5e-3, 4.0625e-3)
    stage2 = interpolate(parts["STAGE2_LOW"], parts["STAGE2_HIGH"], 1.5e-3, 2.5e-3, 2.03125e-3)
    return [y_to_abcd(y) for y in (parts["INPUT"], stage1, parts["INTERSTAGE"], stage2, parts["OUTPUT"])]


@pytest.mark.parametrize("stage", [1, 2])
def test_each_stage_compresses_by_1db_at_its_point(tmp_path, stage):
    # each stage's saturation is set so that it is 1 dB down at 1 mV into the amplifier, and
    # the other stage stays linear
    parts = blocks()
    input_chain, stage1, interstage, stage2, output_chain = settled_chains(parts)
    s21 = abs(2 * voltage_gain(chain(input_chain, stage1, interstage, stage2, output_chain), 50.0, 50.0))
    if stage == 1:
        load = input_impedance(chain(interstage, stage2, output_chain), 50.0)
        linear = 2 * abs(voltage_gain(chain(input_chain, stage1), 50.0, load)) * 1e-3
    else:
        linear = s21 * 1e-3
    overrides = {f"STAGE{stage}_SATURATION": linear / math.sqrt(10 ** 0.1 - 1)}
    figures, points = run_model(tmp_path, parts, 2.03e-3, sweep=(1e-6, 1e-3), **overrides)
    small = points[0][1] - points[0][0]
    assert small == pytest.approx(figures["model_s21_db"], abs=1e-3)
    assert points[1][1] - points[1][0] == pytest.approx(small - 1.0, abs=1e-3)
