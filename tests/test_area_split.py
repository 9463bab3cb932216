import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from area_figures import (SplitError, one_pass, parse_printed, pin_code, read_subckts, scale_element,  # noqa: E402
                          run_all, set_parameter, shares, smallest, split_feed, stage_devices, write_report)

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# devices by collector
def test_schematic_stage_devices():
    subckts = read_subckts(text("as_cells_schematic.spice"))
    assert stage_devices(subckts, "c1") == ["q.xdut.xcore.xq1.xq1.qnpn13g2"]
    assert stage_devices(subckts, "c2") == ["q.xdut.xcore.xq2.xq1.qnpn13g2"]


def test_extracted_stage_devices():
    subckts = read_subckts(text("as_cells_extracted.spice"))
    assert stage_devices(subckts, "c2") == ["q.xdut.xcore.xq2_xq1.qnpn13g2", "q.xdut.xcore.xq2_xq2.qnpn13g2"]
    assert stage_devices(subckts, "c1") == ["q.xdut.xcore.xq1_xq1.qnpn13g2"]


def test_no_stage_device():
    subckts = read_subckts(text("as_cells_schematic.spice"))
    with pytest.raises(SplitError):
        stage_devices(subckts, "c3")
    with pytest.raises(SplitError):
        stage_devices(subckts, "c1", cell="nocell")


# base feed
def test_feed_split_in_the_mirror():
    out = split_feed(text("as_cells_schematic.spice"), "vb1", 0.0021)
    assert "XRV1 nbs vb1 vss rppd w=4e-6 l=3.6e-6 m=1 b=0" in out
    mirror = out[out.index(".subckt bias_mirror"):]
    assert mirror.splitlines()[1] == "vsplit nbs nb dc 0.0021"


def test_feed_split_either_way_round():
    out = split_feed(text("as_cells_schematic.spice"), "vb2", -0.004)
    assert "XRV2 vb2 nbs vss rppd w=2e-6" in out
    assert "vsplit nbs nb dc -0.004" in out


def test_feed_must_be_unique():
    with pytest.raises(SplitError, match="found 2"):
        split_feed(text("as_cells_extracted.spice"), "vb2", 0)
    with pytest.raises(SplitError, match="found 0"):
        split_feed(text("as_cells_extracted.spice"), "vb3", 0)


def test_one_pass():
    deck = "op\nforeach pass 1 2\n  echo $pass\nend\n"
    assert one_pass(deck, ["alter @q.x[area] = 1.1"]) == "op\nalter @q.x[area] = 1.1\nforeach pass 1\n  echo $pass\nend\n"
    with pytest.raises(SplitError):
        one_pass("foreach pass 1\n", [])


# printed figures
def test_printed_figures():
    values = parse_printed(text("as_run.log"))
    assert values["k_min"] == pytest.approx(1.29433)
    assert values["stage2_ma_per_emitter"] == pytest.approx(1.12833)
    assert values["code"] == 16


@pytest.mark.parametrize("case", ["as_run_garbled.log", "as_run_missing.log"])
def test_bad_output_fails(case):
    with pytest.raises(SplitError):
        parse_printed(text(case))


def test_nan_and_repeated_fail():
    with pytest.raises(SplitError, match="finite"):
        parse_printed(text("as_run.log").replace("k_min = 1.29433", "k_min = nan"))
    with pytest.raises(SplitError, match="twice"):
        parse_printed(text("as_run.log") + "s21_db = 18\n")


# shares
def run(s21, k, nf):
    return {"s21_db": s21, "k_min": k, "nf_db": nf}


def test_shares_known_answer():
    nominal = run(19.0, 1.30, 4.40)
    both = run(19.4, 1.05, 4.37)
    device = run(19.2, 1.10, 4.38)
    current = run(19.2, 1.25, 4.40)
    out = shares(nominal, both, device, current)
    assert out["k_min"]["device"] == pytest.approx(-0.20)
    assert out["k_min"]["current"] == pytest.approx(-0.05)
    assert out["k_min"]["device_share"] == pytest.approx(0.8)
    assert out["s21_db"]["both"] == pytest.approx(0.4)
    assert out["s21_db"]["device_share"] == pytest.approx(0.5)
    assert out["nf_db"]["device_share"] == pytest.approx(1.0)


def test_shares_either_order():
    nominal = run(10.0, 2.0, 7.0)
    first = shares(nominal, run(9.0, 2.0, 7.0), run(9.7, 2.0, 7.0), run(9.1, 2.0, 7.0))
    second = shares(nominal, run(9.0, 2.0, 7.0), run(9.1, 2.0, 7.0), run(9.7, 2.0, 7.0))
    assert first["s21_db"]["device_share"] == pytest.approx(0.25)
    assert second["s21_db"]["device_share"] == pytest.approx(0.75)
    assert first["k_min"]["device_share"] is None


def test_pin_code():
    deck = "foreach pass 1 2\n  end\n  alter vhalf dc = $&vs\n  op\n"
    out = pin_code(deck, 18)
    assert [line.strip() for line in out.splitlines()[2:9]] == ["alter vc0 dc = 0", "alter vc1 dc = $&vs", "alter vc2 dc = 0",
                                     "alter vc3 dc = 0", "alter vc4 dc = $&vs", "let code = 18",
                                     "alter vhalf dc = $&vs"]
    assert "alter vc0 dc = $&vs" in pin_code(deck, 1)
    with pytest.raises(SplitError):
        pin_code(deck, 32)
    with pytest.raises(SplitError):
        pin_code("op\n", 3)


def test_scale_element():
    deck = (".subckt xfmr_nonflipped p1 p2 s1 s2 sub\nck_1 p1 s1 3.1e-14\nck_2 p2 s2 3.1e-14\n.ends\n"
            ".subckt xfmr_flipped p1 p2 s1 s2 sub\nck_1 p1 s1 2.4e-15\n.ends\n")
    out = scale_element(deck, "xfmr_nonflipped", ["ck_1", "ck_2"], 2)
    assert "ck_1 p1 s1 6.2e-14" in out and "ck_2 p2 s2 6.2e-14" in out
    assert "ck_1 p1 s1 2.4e-15" in out
    half = scale_element(deck, "xfmr_nonflipped", ["ck_1"], 0.5)
    assert "ck_1 p1 s1 1.55e-14" in half and "ck_2 p2 s2 3.1e-14" in half
    with pytest.raises(SplitError):
        scale_element(deck, "xfmr_flipped", ["ck_1", "ck_2"], 2)
    with pytest.raises(SplitError):
        scale_element(deck.replace("ck_2 p2 s2 3.1e-14", "ck_2 p2 s2 3.1e-14 tc1=0"), "xfmr_nonflipped", ["ck_2"], 2)


def test_named_figures():
    values = parse_printed(text("as_run.log"), ["s11_max_db", "delta_max"])
    assert values == {"s11_max_db": -15.8, "delta_max": 0.91}
    with pytest.raises(SplitError):
        parse_printed(text("as_run.log"), ["k_frozen_min"])


# lead sweep
def test_set_parameter():
    deck = (".subckt package_lead outside inside params: l=0.5n r=0.2\nllead outside joint {l}\n.ends package_lead\n"
            "xlead supply vdda package_lead\n")
    out = set_parameter(deck, "package_lead", "l", 1.25e-9)
    assert out.splitlines()[0] == ".subckt package_lead outside inside params: l=1.25e-09 r=0.2"
    assert "xlead supply vdda package_lead" in out
    assert "r=0.3" in set_parameter(deck, "package_lead", "r", 0.3)
    with pytest.raises(SplitError):
        set_parameter(deck, "package_lead", "c", 1e-12)
    with pytest.raises(SplitError):
        set_parameter(deck, "lead", "l", 1e-9)
    with pytest.raises(SplitError):
        set_parameter(deck + deck, "package_lead", "l", 1e-9)


def test_smallest_either_order():
    results = {0.3e-9: {"k_min": 1.4}, 1e-9: {"k_min": 0.93}, 2e-9: {"k_min": 1.1}}
    assert smallest(results, "k_min") == 1e-9
    assert smallest(dict(reversed(list(results.items()))), "k_min") == 1e-9
    with pytest.raises(SplitError):
        smallest({}, "k_min")
    with pytest.raises(KeyError):
        smallest(results, "s21_db")


def test_run_all_keeps_each_result_under_its_key():
    results = run_all(3, {key: (pow, key, 2) for key in (5, 2, 9)})
    assert results == {5: 25, 2: 4, 9: 81}


def test_run_all_fails_when_a_call_fails():
    def fails(_):
        raise SplitError("no deck")

    with pytest.raises(SplitError, match="no deck"):
        run_all(2, {"good": (abs, -1), "bad": (fails, 0)})


def test_write_report_prints_and_keeps_the_table(tmp_path, capsys):
    path = tmp_path / "study" / "table.txt"
    write_report("a  b\n1  2", path)
    assert path.read_text() == "a  b\n1  2\n"
    assert capsys.readouterr().out == "a  b\n1  2\n"
