import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, counts  # noqa: E402

MODEL_COUNTS = ("checks", "failures")
RESET_COUNTS = ("reset_unknowns", "reset_failures")


def read(name):
    return (CASES / name).read_text()


def test_failures_are_counted():
    assert counts(read("logic_two_failures.log"), MODEL_COUNTS) == {"checks": 16410, "failures": 2}


def test_clean_reset_test():
    assert counts(read("logic_reset_clean.log"), RESET_COUNTS) == {"reset_unknowns": 0, "reset_failures": 0}


@pytest.mark.parametrize("name", ["logic_no_finish.log", "logic_garbled.log", "logic_repeated.log"])
def test_unfinished_garbled_or_repeated_log_fails(name):
    with pytest.raises(BenchError):
        counts(read(name), MODEL_COUNTS)


def test_reset_counts_missing_from_a_model_log():
    with pytest.raises(BenchError):
        counts(read("logic_two_failures.log"), RESET_COUNTS)
