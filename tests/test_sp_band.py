import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SP_DECK = ROOT / "benches" / "sp.sp"

# The band lines of sp.sp on a passive two-port between two 50 ohm ports
DECK = """band figures of sp.sp on a known two-port
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
{element}
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin {points} 1e9 {stop} 0
let s11db = db(S_1_1)
let s21db = db(S_2_1)
meas sp s21_at60 find s21db at=60e9
meas sp s11_worst max s11db from=57e9 to=64e9
{band}
if figures_ok
  echo "s21_band_min_db = $&s21_band_low"
  echo "s21_ripple_db = $&s21_ripple"
  echo "s11_max_db = $&s11_worst"
end
echo "deck_end = 1"
.endc
.end
"""


def band_lines():
    text = SP_DECK.read_text()
    start = text.index("  * band figures, 57 to 64 GHz")
    end = text.index("\n", text.index("  let figures_ok", start))
    return text[start:end]


class DeckError(Exception):
    pass


# the band lines' own messages when the sweep is not sp's
GRID_ERRORS = ("error: the sweep puts", "error: meas gives")


def run_band(tmp_path, element, points=239, stop="120e9", expected_errors=()):
    """Figures that the band lines print; a deck that crashes, stops early or reports an error fails."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the band lines of sp.sp"
    deck = tmp_path / "band.sp"
    deck.write_text(DECK.format(element=element, band=band_lines(), points=points, stop=stop))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    errors = [line for line in log.splitlines() if re.search(r"\b(error|fatal|abort(ed)?)\b|not found|no such", line, re.I)
              and not line.startswith(expected_errors)]
    if run.returncode or errors or figures.get("deck_end") != 1:
        raise DeckError(f"ngspice exit {run.returncode}, {len(errors)} error lines:\n{log}")
    return figures, log


def series_s21_db(impedance):
    return 20 * math.log10(abs(100 / (100 + impedance)))


def test_series_inductor_falls_across_band(tmp_path):
    # 300 pH in series: S21 falls with frequency, so the smallest is at 64 GHz
    inductance = 300e-12
    figures, log = run_band(tmp_path, f"l1 p1 p2 {inductance}")
    low = series_s21_db(2j * math.pi * 64e9 * inductance)
    high = series_s21_db(2j * math.pi * 57e9 * inductance)
    assert figures["s21_band_min_db"] == pytest.approx(low, abs=1e-3), log
    assert figures["s21_ripple_db"] == pytest.approx(high - low, abs=1e-3), log
    assert high - low > 0.2


def test_series_capacitor_rises_across_band(tmp_path):
    # 30 fF in series: S21 rises with frequency, so the smallest is at 57 GHz
    capacitance = 30e-15
    figures, log = run_band(tmp_path, f"c1 p1 p2 {capacitance}")
    low = series_s21_db(1 / (2j * math.pi * 57e9 * capacitance))
    high = series_s21_db(1 / (2j * math.pi * 64e9 * capacitance))
    assert figures["s21_band_min_db"] == pytest.approx(low, abs=1e-3), log
    assert figures["s21_ripple_db"] == pytest.approx(high - low, abs=1e-3), log
    assert high - low > 0.2


def test_flat_two_port_has_no_ripple(tmp_path):
    figures, log = run_band(tmp_path, "r1 p1 p2 100")
    assert figures["s21_band_min_db"] == pytest.approx(-6.0206, abs=1e-3), log
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-6), log


def test_sweep_short_of_the_band_prints_nothing(tmp_path):
    # a sweep that stops at 50 GHz holds no band, and the figures must not print
    # meas finds no 60 GHz point, so the lines that use it fail, and the deck still runs to its end
    missing_60 = ("Error: measure  s21_at60  find(AT) : out of interval", 'Error: RHS "abs(s21_at60',
                  'Error: RHS "(band_error')
    figures, log = run_band(tmp_path, "l1 p1 p2 300e-12", points=99, stop="50e9",
                            expected_errors=GRID_ERRORS + missing_60)
    assert "s21_band_min_db" not in figures
    assert "s21_ripple_db" not in figures


def test_other_grid_prints_nothing(tmp_path):
    # 120 points to 120 GHz puts no point on 60 GHz at index 118
    figures, log = run_band(tmp_path, "l1 p1 p2 300e-12", points=120, stop="120e9", expected_errors=GRID_ERRORS)
    assert "s21_band_min_db" not in figures
    assert "error: the sweep puts" in log


@pytest.mark.parametrize("element", ["l1 p1 p2", "l1 p1 p2 300e-12 bogus=1", "x1 p1 p2 no_such_cell"])
def test_crashed_deck_fails(tmp_path, element):
    # a deck that ngspice cannot run prints no band figure either, which must not pass as one
    with pytest.raises(DeckError):
        run_band(tmp_path, element)
