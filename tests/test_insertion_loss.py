import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from insertion_loss import InsertionLossError, main, min_insertion_loss_db  # noqa: E402

BAND = (59e9, 61e9)

# The minimum insertion loss that Q and k of each transformer imply at 60 GHz and 27 C
TRANSFORMER_LOSS_DB = {"flipped": -1.92, "nonflipped": -1.66}

DECK = """{name} two-port at 27 C
.include {model}
x1 p1 0 s1 0 0 xfmr_{name}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 s1 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set temp=27
sp lin 21 59e9 61e9 0
let Rbase = 50
wrs2p {touchstone}
.endc
.end
"""


def ngspice_two_port(name, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to write the transformer two-ports"
    touchstone = folder / f"xfmr_{name}.s2p"
    deck = folder / f"xfmr_{name}.sp"
    deck.write_text(DECK.format(name=name, model=ROOT / "spice" / f"xfmr_{name}.spice", touchstone=touchstone))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert touchstone.is_file(), run.stdout + run.stderr
    return touchstone


def test_lossless_two_port_is_zero_db():
    # S21 alone reads -1.94 dB here, so a loss taken from S21 fails
    assert min_insertion_loss_db(CASES / "il_lossless.s2p", *BAND) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("name", sorted(TRANSFORMER_LOSS_DB))
def test_transformer_model(name, tmp_path):
    touchstone = ngspice_two_port(name, tmp_path)
    loss = min_insertion_loss_db(touchstone, 60e9, 60e9)
    assert loss == pytest.approx(TRANSFORMER_LOSS_DB[name], abs=0.05)


@pytest.mark.parametrize("case", ["il_worst_first.s2p", "il_worst_last.s2p"])
def test_worst_value_in_either_order(case):
    assert min_insertion_loss_db(CASES / case, *BAND) == pytest.approx(-3.0, abs=0.01)


def test_narrow_band_excludes_worst_point():
    assert min_insertion_loss_db(CASES / "il_worst_last.s2p", 59e9, 60e9) == pytest.approx(-2.0, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("il_one_port.s1p", "two-port"),
    ("il_missing_port.s2p", "Touchstone"),
    ("il_garbled.s2p", "Touchstone"),
    ("il_no_such_file.s2p", "no such file"),
    ("il_decreasing.s2p", "does not increase"),
    ("il_repeated.s2p", "does not increase"),
])
def test_bad_input_fails(case, message):
    with pytest.raises(InsertionLossError, match=message):
        min_insertion_loss_db(CASES / case, *BAND)


@pytest.mark.parametrize("band", [(70e9, 71e9), (50e9, 60e9), (61e9, 59e9)])
def test_band_outside_data_fails(band):
    with pytest.raises(InsertionLossError):
        min_insertion_loss_db(CASES / "il_worst_last.s2p", *band)


def test_command_line(capsys):
    assert main([str(CASES / "il_worst_first.s2p"), "--band", "59e9", "61e9"]) == 0
    assert capsys.readouterr().out.strip() == "min_insertion_loss_db = -3.0000"
    assert main([str(CASES / "il_garbled.s2p"), "--band", "59e9", "61e9"]) == 1
