#!/usr/bin/env python3
# Block simulations for quolna_model at the corner, the model in Icarus, and the transistor S21 it is held to
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from model_figures import (ModelBenchError, Z0, amplifier_1db_point, cascade_output, chain, dbm,  # noqa: E402
                           fit_rapp, input_1db_point, input_impedance, interpolate, output_impedance,
                           parse_bias, parse_blocks, parse_compression, parse_figures, parse_noise,
                           parse_sweep, rapp, rapp_1db_amplitude, s21, s21_db, voltage_gain, y_to_abcd)

BENCHES = os.path.join(ROOT, "benches")
TOP = os.path.join(ROOT, "spice/quolna.spice")
LEAD = os.path.join(BENCHES, "lib/package_lead.spice")
PASSIVES = [os.path.join(ROOT, "spice", name)
            for name in ("xfmr_nonflipped.spice", "xfmr_flipped.spice", "emitter_line.spice", "rf_pad.spice",
                         "pad_stub.spice")]
MODEL_SOURCES = [os.path.join(ROOT, "model/quolna_model.sv"), os.path.join(ROOT, "rtl/cal_sar.sv"),
                 os.path.join(BENCHES, "model_tb.sv")]

REFERENCE = 2.0e-3
# the module's own defaults are written from this corner's run (scripts/model_defaults.py)
DEFAULTS_CORNER = "typ"
FREQUENCY = 60e9
EMITTERS = {"replica": 2, "stage1": 3, "stage2": 2}
CODE_SPAN = 5
DRIVES = {1: [2e-3, 80e-3, 160e-3, 240e-3, 300e-3, 360e-3, 420e-3, 480e-3, 540e-3, 620e-3],
          2: [1e-3, 10e-3, 20e-3, 30e-3, 45e-3, 60e-3, 80e-3, 100e-3, 125e-3, 155e-3, 190e-3, 230e-3]}
# small-signal gain of a compression transient against the same gain from the admittances
GAIN_TOLERANCE_DB = 0.2
SWEEP_START = -45.0
SWEEP_STEP = 0.5
SWEEP_POINTS = 81


def top_instances():
    """Instance lines of the quolna subcircuit, by name, as (nodes, model and parameters)."""
    instances, inside = {}, False
    for raw in open(TOP).read().splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt quolna "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1].lower() == "x":
            words = line.split()
            plain = [word for word in words if "=" not in word]
            instances[words[0].lower()] = (plain[1:-1], words[len(plain) - 1:])
    return instances


def place(instances, name, **nodes):
    """An instance of the top level with some of its nodes renamed."""
    if name not in instances:
        raise ModelBenchError(f"{TOP} has no instance {name}")
    pins, rest = instances[name]
    unknown = sorted(set(nodes) - set(pins))
    if unknown:
        raise ModelBenchError(f"{name} in {TOP} has no node {', '.join(unknown)}")
    return " ".join([name, *[nodes.get(pin, pin) for pin in pins], *rest])


def code_lines(code, half=False):
    lines = [f"alter vc{bit} dc = {'$&vs' if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]
    lines.append(f"alter vhalf dc = {'$&vs' if half else 0}")
    return "\n".join(lines)


def source_elements(stage, impedance, kind="source"):
    """alter lines for the parallel R, L and C that give this source (or load) impedance at 60 GHz."""
    omega = 2 * math.pi * FREQUENCY
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise ModelBenchError(f"stage {stage} would see a {kind} impedance with no real part: {impedance}")
    capacitance = max(admittance.imag, 0) / omega + 1e-15
    inductance = 1 / (omega * (omega * capacitance - admittance.imag))
    return [f"alter r{kind}{stage} = {1 / admittance.real:.9e}",
            f"alter l{kind}{stage} = {inductance:.9e}",
            f"alter c{kind}{stage} = {capacitance:.9e}"]


def noise_setting(setting, code, sources):
    """Control lines for the noise of both stages at one code, each at its source impedance."""
    lines = [code_lines(code)]
    for stage, impedance in sources.items():
        lines += source_elements(stage, impedance)
    lines.append("op")
    for stage, impedance in sources.items():
        lines += [
            f"noise v(sense{stage}) vsource{stage} lin 1 60e9 60e9 1",
            "let gain = onoise_spectrum / inoise_spectrum",
            f"let kelvin = onoise_rsource{stage}^2 * @rsource{stage}[resistance]"
            f" / (4 * kboltz * {abs(impedance) ** 2:.9e} * gain^2)",
            f"let factor = inoise_spectrum^2 / (4 * kboltz * 290 * {impedance.real:.9e})",
            f'echo "noise {setting} {stage} $&factor $&kelvin"',
        ]
    return "\n".join(lines)


def write_deck(template, name, replacements, with_stdcells=False):
    """Our deck from a template: netlist and passives above, the corner's header before .control."""
    text = open(os.path.join(BENCHES, template)).read()
    title, body = text.split("\n", 1)
    for key, value in replacements.items():
        if key not in body:
            raise ModelBenchError(f"{template} has no {key}")
        body = body.replace(key, value)
    includes = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *[f'.include "{path}"' for path in PASSIVES]]
    if with_stdcells:
        includes.append(f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
    body = body.replace("\n.control", f'\n.include "{os.environ["SIGNOFF_HEADER"]}"\n\n.control', 1)
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    with open(path, "w") as out:
        out.write("\n".join([title, *includes, body]))
    return path


def run(command, name):
    """A tool run in the run folder, its output kept in NAME.log; errors in either stream fail it."""
    done = subprocess.run(command, cwd=os.environ["SIGNOFF_DIR"], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I)
              or re.search(r"failed!|simulation\(s\) aborted|Timestep too small|no convergence", line, re.I)]
    if done.returncode or failed:
        raise ModelBenchError(f"{name} failed ({done.returncode}): {failed[0] if failed else 'see ' + name + '.log'}")
    return done.stdout


def ngspice(deck, name):
    return run(["stdbuf", "-oL", "ngspice", "-b", deck], name)


def bias_fit(bias):
    """DAC base, bit and half-unit currents, and replica and stage currents as straight lines in the DAC current."""
    base = bias["base"][0]
    bits = [bias[str(bit)][0] - base for bit in range(5)]
    half = bias["half"][0] - base
    dac = np.array([values[0] for values in bias.values()])
    lines = {}
    for index, name in ((1, "replica"), (2, "stage1"), (3, "stage2")):
        slope, offset = np.polyfit(dac, [values[index] for values in bias.values()], 1)
        lines[name] = (slope, offset)
    return base, bits, half, lines


def dac_current(base, bits, half, code, half_on):
    return base + sum(bits[k] for k in range(5) if code >> k & 1) + (half if half_on else 0.0)


def settled_code(base, bits, half, lines, reference=REFERENCE):
    """The code that cal_sar settles on with these currents, by the same search."""
    slope, offset = lines["replica"]
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if slope * dac_current(base, bits, half, trial, False) + offset < reference:
            code = trial
    return code


def main():
    directory = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    instances = top_instances()
    bias_blocks = [
        place(instances, "xline", vss="0"),
        place(instances, "xdac", nb="dac_out", vss="0"),
        place(instances, "xcmp", iref="cs", vss="0"),
    ]
    core = "\n".join([place(instances, "xcore", iref="cs", vss="0"), *bias_blocks])

    # bias DAC, replica and stage currents, windings as DC shorts
    deck = write_deck("model_bias.sp", "model_bias.sp", {
        "@CORE@": "\n".join([place(instances, "xcore", b1="vb1", b2="vb2", iref="cs", vss="0"), *bias_blocks])})
    bias = parse_bias(ngspice(deck, "model_bias"))
    base, bits, half, lines = bias_fit(bias)
    code = settled_code(base, bits, half, lines)
    code_low = max(0, min(code - 2, 31 - CODE_SPAN))
    code_high = code_low + CODE_SPAN

    # stage current per emitter against the replica's, at the settled code with the half unit on
    dac = dac_current(base, bits, half, code, True)
    replica = lines["replica"][0] * dac + lines["replica"][1]
    ratios = {stage: (lines[stage][0] * dac + lines[stage][1]) / EMITTERS[stage] / (replica / EMITTERS["replica"])
              for stage in ("stage1", "stage2")}

    # admittances of the stages at two codes and of the transformers
    deck = write_deck("model_blocks.sp", "model_blocks.sp", {
        "@CORE@": core,
        "@INPUT_TRANSFORMER@": "\n".join([place(instances, "xt1", b1="t1_out", vb1="0", vss="0"),
                                          place(instances, "xblock_in", rf_in="t1_in"),
                                          place(instances, "xpad_in", rf_in="t1_in", vss="0"),
                                          place(instances, "xstub_in", rf_in="t1_in", vss="0")]),
        "@INTERSTAGE@": place(instances, "xt2", c1="t2_in", vdd_t2="0", b2="t2_out", vb2="0", vss="0"),
        "@OUTPUT_TRANSFORMER@": "\n".join([place(instances, "xt3", c2="t3_in", vdd_t3="0", vss="0"),
                                           place(instances, "xblock_out", rf_out="t3_out"),
                                           place(instances, "xtrim_out", rf_out="t3_out", vss="0"),
                                           place(instances, "xbleed_out", rf_out="t3_out", vss="0")]),
        "@CODES_LOW@": code_lines(code_low),
        "@CODES_HIGH@": code_lines(code_high),
    })
    currents, admittances, transformers = parse_blocks(ngspice(deck, "model_blocks"))
    stages = {(setting, stage): admittances[setting][index:index + 2, index:index + 2]
              for setting in (0, 1) for stage, index in ((1, 0), (2, 2))}
    input_chain, interstage_chain, output_chain = [y_to_abcd(y) for y in transformers]

    # source impedance that each stage sees, from 50 ohm through the blocks ahead of it
    def stage2_source(stage1):
        return output_impedance(chain(input_chain, y_to_abcd(stage1), interstage_chain), Z0)

    stage1_source = output_impedance(input_chain, Z0)
    stage_currents = {stage: ratios[stage] * EMITTERS[stage] / EMITTERS["replica"] * replica
                      for stage in ("stage1", "stage2")}
    stage1_settled = interpolate(stages[(0, 1)], stages[(1, 1)], currents[0][2], currents[1][2],
                                 stage_currents["stage1"])
    stage2_settled = interpolate(stages[(0, 2)], stages[(1, 2)], currents[0][3], currents[1][3],
                                 stage_currents["stage2"])

    # noise factor of each stage at both codes
    deck = write_deck("model_noise.sp", "model_noise.sp", {
        "@CORE@": core,
        "@SETTING_LOW@": noise_setting(0, code_low, {1: stage1_source, 2: stage2_source(stages[(0, 1)])}),
        "@SETTING_HIGH@": noise_setting(1, code_high, {1: stage1_source, 2: stage2_source(stages[(1, 1)])}),
    })
    noise = parse_noise(ngspice(deck, "model_noise"))

    # compression of each stage at the settled code, the other stage idle
    # Stage 1 works into the input impedance of the rest of the chain, stage 2 from the
    # source impedance of the blocks ahead of it.
    stage2_chain = y_to_abcd(stage2_settled)
    stage1_load = input_impedance(chain(interstage_chain, stage2_chain, output_chain), Z0)
    stage1_front = chain(input_chain, y_to_abcd(stage1_settled))
    stage2_drive_source = stage2_source(stage1_settled)
    stage_decks = {
        1: {
            "@CORE@": "\n".join([
                place(instances, "xcore", b2="vb2", c2="vdda", iref="cs", vss="0"),
                *bias_blocks,
                place(instances, "xt1", vss="0"),
                place(instances, "xblock_in"),
                place(instances, "xpad_in", vss="0"),
                place(instances, "xstub_in", vss="0"),
            ]),
            "@DRIVE@": "\n".join(["vdrive drive1 0 dc 0 sin(0 1m 60e9)", "rdrive1 drive1 rf_in 50",
                                  "rload1 c1 vdda 1k", "lload1 c1 vdda 1n", "cload1 c1 vdda 1f"]),
            "@SETUP@": "\n".join([code_lines(code, half=True), *source_elements(1, stage1_load, "load")]),
            "@OUTPUT@": "c1",
        },
        2: {
            "@CORE@": "\n".join([
                place(instances, "xcore", b1="vb1", c1="vdda", iref="cs", vss="0"),
                *bias_blocks,
                place(instances, "xt3", vdd_t3="vdda", vss="0"),
                place(instances, "xblock_out"),
                place(instances, "xtrim_out", vss="0"),
                place(instances, "xbleed_out", vss="0"),
            ]),
            "@DRIVE@": "\n".join(["vdrive drive2 vb2 dc 0 sin(0 1m 60e9)", "rsource2 drive2 b2 1k",
                                  "lsource2 drive2 b2 1n", "csource2 drive2 b2 1f", "rload rf_out 0 50"]),
            "@SETUP@": "\n".join([code_lines(code, half=True), *source_elements(2, stage2_drive_source)]),
            "@OUTPUT@": "rf_out",
        },
    }
    expected_gains = {1: abs(voltage_gain(stage1_front, Z0, stage1_load)),
                      2: abs(voltage_gain(chain(stage2_chain, output_chain), stage2_drive_source, Z0))}
    laws = {}
    for stage, replacements in stage_decks.items():
        replacements["@DRIVES@"] = " ".join(f"{drive:g}" for drive in DRIVES[stage])
        deck = write_deck("model_compress.sp", f"model_compress{stage}.sp", replacements)
        compression = parse_compression(ngspice(deck, f"model_compress{stage}"))
        drive, output = compression[0]
        offset = 20 * math.log10(output / drive / expected_gains[stage])
        if abs(offset) > GAIN_TOLERANCE_DB:
            raise ModelBenchError(f"stage {stage}: the small-signal gain of the compression deck is {offset:+.3f} dB "
                                  "off that of its admittances")
        laws[stage] = fit_rapp(compression)

    # model parameters
    parameters = {
        "DAC_BASE_CURRENT": base,
        **{f"DAC_BIT{bit}_CURRENT": bits[bit] for bit in range(5)},
        "DAC_HALF_CURRENT": half,
        "REPLICA_SLOPE": lines["replica"][0],
        "REPLICA_OFFSET": lines["replica"][1],
        "STAGE1_RATIO": ratios["stage1"],
        "STAGE2_RATIO": ratios["stage2"],
        "STAGE1_CURRENT_LOW": currents[0][2],
        "STAGE1_CURRENT_HIGH": currents[1][2],
        "STAGE2_CURRENT_LOW": currents[0][3],
        "STAGE2_CURRENT_HIGH": currents[1][3],
        "REPLICA_EMITTERS": EMITTERS["replica"],
        "STAGE1_EMITTERS": EMITTERS["stage1"],
        "STAGE2_EMITTERS": EMITTERS["stage2"],
    }
    named = {"STAGE1_LOW": stages[(0, 1)], "STAGE1_HIGH": stages[(1, 1)],
             "STAGE2_LOW": stages[(0, 2)], "STAGE2_HIGH": stages[(1, 2)],
             "INPUT": transformers[0], "INTERSTAGE": transformers[1], "OUTPUT": transformers[2]}
    for label, matrix in named.items():
        for row in range(2):
            for column in range(2):
                value = matrix[row, column]
                parameters[f"{label}_Y{row + 1}{column + 1}_RE"] = value.real
                parameters[f"{label}_Y{row + 1}{column + 1}_IM"] = value.imag
    parameters.update({
        "STAGE1_NOISE_FACTOR_LOW": noise[(0, 1)],
        "STAGE1_NOISE_FACTOR_HIGH": noise[(1, 1)],
        "STAGE2_NOISE_FACTOR_LOW": noise[(0, 2)],
        "STAGE2_NOISE_FACTOR_HIGH": noise[(1, 2)],
        "TEMPERATURE": temperature,
        "STAGE1_SATURATION": laws[1][0],
        "STAGE1_SMOOTHNESS": laws[1][1],
        "STAGE2_SATURATION": laws[2][0],
        "STAGE2_SMOOTHNESS": laws[2][1],
    })
    with open(os.path.join(directory, "model_params.svh"), "w") as out:
        out.write(f"// Generated by benches/model.py from the block simulations at {corner}\n")
        out.write(",\n".join(f"    .{name}({value:d})" if isinstance(value, int) else f"    .{name}({value:.12e})"
                              for name, value in parameters.items()) + "\n")

    # model in Icarus, a calibration and an input power sweep
    sweep = [SWEEP_START + SWEEP_STEP * k for k in range(SWEEP_POINTS)]
    with open(os.path.join(directory, "model_sweep.txt"), "w") as out:
        out.write("\n".join(f"{math.sqrt(2 * Z0 * 1e-3 * 10 ** (pin / 10)):.12e}" for pin in sweep) + "\n")
    run(["iverilog", "-g2012", "-Wall", "-I", directory, "-s", "model_tb", "-o", "model_tb.vvp", *MODEL_SOURCES],
        "model_compile")
    simulated = run(["vvp", "-n", "model_tb.vvp", f"+reference={REFERENCE:.9e}", "+sweep=model_sweep.txt"],
                    "model_run")
    figures = parse_figures(simulated, ["model_cal_done", "model_code", "model_half", "model_range_end",
                                        "model_replica_ma", "model_s21_db", "model_nf_db"])
    if figures["model_cal_done"] != 1:
        raise ModelBenchError("the model's calibration never finished")
    points = parse_sweep(simulated, len(sweep))
    ip1db = input_1db_point(points, figures["model_s21_db"])

    # the same cascade in Python, a check on the model's arithmetic
    if int(figures["model_code"]) != code:
        raise ModelBenchError(f"the model settled at code {figures['model_code']:.0f}, the bias fit at {code}")
    cascade_db = s21_db(chain(input_chain, y_to_abcd(stage1_settled), interstage_chain,
                              y_to_abcd(stage2_settled), output_chain))
    if abs(cascade_db - figures["model_s21_db"]) > 0.01:
        raise ModelBenchError(f"the model's S21 {figures['model_s21_db']:.4f} dB differs from the cascade "
                              f"in Python {cascade_db:.4f} dB")
    s21_magnitude = abs(s21(chain(input_chain, y_to_abcd(stage1_settled), interstage_chain, stage2_chain,
                                  output_chain)))
    stage1_gain = 2 * expected_gains[1]
    python_points = []
    for pin in sweep:
        amplitude = math.sqrt(2 * Z0 * 1e-3 * 10 ** (pin / 10))
        python_points.append((pin, dbm(cascade_output(amplitude, stage1_gain, laws[1][:2], s21_magnitude,
                                                      laws[2][:2]))))
    python_ip1db = input_1db_point(python_points, 20 * math.log10(s21_magnitude))
    if abs(python_ip1db - ip1db) > 0.01:
        raise ModelBenchError(f"the model's input 1 dB point {ip1db:.3f} dBm differs from the cascade in Python "
                              f"{python_ip1db:.3f} dBm")

    # input 1 dB point of each stage alone, and stage 1's part at the model's own
    stage1_alone = dbm(rapp_1db_amplitude(*laws[1][:2]) / stage1_gain)
    stage2_alone = dbm(rapp_1db_amplitude(*laws[2][:2]) / s21_magnitude)
    amplitude = math.sqrt(2 * Z0 * 1e-3 * 10 ** (ip1db / 10))
    stage1_linear = stage1_gain * amplitude
    stage1_part = -20 * math.log10(rapp(stage1_linear, *laws[1][:2]) / stage1_linear)

    # transistors, by the sp deck itself with the top level in place of its include
    top = [line for line in open(TOP).read().splitlines() if not line.lower().startswith(".include")]
    deck = write_deck("sp.sp", "sp_transistors.sp", {
        ".include ../spice/quolna.spice": "\n".join(top),
        ".include lib/package_lead.spice": f'.include "{LEAD}"',
        "let iref_target = 2m": f"let iref_target = {REFERENCE:g}",
    })
    printed = parse_figures(ngspice(deck, "sp_transistors"), ["code", "replica_ma", "s21_db", "nf_db"])
    transistor = {f"transistor_{name}": value for name, value in printed.items()}
    error = abs(figures["model_s21_db"] - transistor["transistor_s21_db"])

    # the model with its own defaults, no override, against the same transistors
    defaults_db = None
    if corner == DEFAULTS_CORNER:
        run(["iverilog", "-g2012", "-Wall", "-DMODEL_DEFAULTS", "-s", "model_tb", "-o", "model_defaults_tb.vvp",
             *MODEL_SOURCES], "model_defaults_compile")
        own = parse_figures(run(["vvp", "-n", "model_defaults_tb.vvp", f"+reference={REFERENCE:.9e}",
                                 "+sweep=model_sweep.txt"], "model_defaults_run"), ["model_cal_done", "model_s21_db"])
        if own["model_cal_done"] != 1:
            raise ModelBenchError("the model with its defaults never finished its calibration")
        defaults_db = own["model_s21_db"]

    # compression of the whole amplifier on transistors, by its own deck likewise
    deck = write_deck("compress.sp", "compress_transistors.sp", {
        ".include ../spice/quolna.spice": "\n".join(top),
        ".include lib/package_lead.spice": f'.include "{LEAD}"',
        "let iref_target = 2m": f"let iref_target = {REFERENCE:g}",
    })
    compressed = ngspice(deck, "compress_transistors")
    compress_code = parse_figures(compressed, ["code"])["code"]
    if compress_code != transistor["transistor_code"]:
        raise ModelBenchError(f"the compression deck settled at code {compress_code:.0f}, sp at "
                              f"{transistor['transistor_code']:.0f}")
    transistor_ip1db, transistor_gain = amplifier_1db_point(compressed)
    if abs(transistor_gain - transistor["transistor_s21_db"]) > GAIN_TOLERANCE_DB:
        raise ModelBenchError(f"the compression deck's small-signal gain {transistor_gain:.3f} dB is off the "
                              f"S21 of sp, {transistor['transistor_s21_db']:.3f} dB")

    with open(os.path.join(directory, "model_points.csv"), "w") as out:
        out.write("curve,x,y\n")
        out.write(f"s21_db,model,{figures['model_s21_db']:.4f}\n")
        out.write(f"s21_db,transistors,{transistor['transistor_s21_db']:.4f}\n")
        out.writelines(f"compression,{pin:.2f},{pout:.4f}\n" for pin, pout in points)

    print(f"code = {figures['model_code']:.0f}")
    print(f"transistor_code = {transistor['transistor_code']:.0f}")
    print(f"replica_ma = {figures['model_replica_ma']:.4f}")
    print(f"transistor_replica_ma = {transistor['transistor_replica_ma']:.4f}")
    print(f"stage1_ratio = {ratios['stage1']:.4f}")
    print(f"stage2_ratio = {ratios['stage2']:.4f}")
    print(f"dac_unit_ua = {1e6 * bits[0]:.3f}")
    for stage in (1, 2):
        saturation, smoothness, fit_error = laws[stage]
        print(f"stage{stage}_saturation_v = {saturation:.4f}")
        print(f"stage{stage}_smoothness = {smoothness:.3f}")
        print(f"stage{stage}_fit_error_db = {fit_error:.3f}")
    print(f"s21_db = {figures['model_s21_db']:.4f}")
    print(f"transistor_s21_db = {transistor['transistor_s21_db']:.4f}")
    print(f"s21_error_db = {error:.4f}")
    if defaults_db is not None:
        print(f"defaults_s21_db = {defaults_db:.4f}")
        print(f"defaults_error_db = {abs(defaults_db - transistor['transistor_s21_db']):.4f}")
    print(f"ip1db_dbm = {ip1db:.3f}")
    print(f"stage1_ip1db_dbm = {stage1_alone:.3f}")
    print(f"stage2_ip1db_dbm = {stage2_alone:.3f}")
    print(f"stage1_compression_db = {stage1_part:.4f}")
    print(f"transistor_ip1db_dbm = {transistor_ip1db:.3f}")
    print(f"transistor_compress_gain_db = {transistor_gain:.4f}")
    print(f"ip1db_error_db = {abs(ip1db - transistor_ip1db):.3f}")
    print(f"nf_db = {figures['model_nf_db']:.4f}")
    print(f"transistor_nf_db = {transistor['transistor_nf_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, OSError, KeyError, ValueError) as failure:
        sys.exit(f"model: {failure}")
