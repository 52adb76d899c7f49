"""Reading of the logic testbenches' outputs."""

import pytest

from sabel.logic_bench import LogicError, reset_figures, self_check_figures


def test_self_check_known_answer():
    text = "FAIL at 5 ns: x\nunknown_samples = 0\nfailures = 3\n1200 passed, 3 failed\n"
    assert self_check_figures(text) == (3, 1203)


@pytest.mark.parametrize("text", [
    "failures = 0\n",                                         # no summary
    "failures = 0\n1200 passed, 2 failed\n",                  # disagreeing counts
    "1200 passed, 0 failed\n",                                # no failures line
    "failures = 0\n12 passed, 0 failed\n",                    # stopped early
    "FAIL: time-out\nfailures = 0\n1200 passed, 0 failed\n",  # timed out
    "failures = 0\n1200 passed, 0 failed\n1200 passed, 0 failed\n",
])
def test_self_check_rejects(text):
    with pytest.raises(LogicError):
        self_check_figures(text)


def test_reset_known_answer_and_rejects():
    assert reset_figures("samples = 2634\nunknown_outputs = 2\n") == (2, 2634)
    with pytest.raises(LogicError):
        reset_figures("samples = 2634\n")
    with pytest.raises(LogicError):
        reset_figures("samples = 20\nunknown_outputs = 0\n")
    with pytest.raises(LogicError):
        reset_figures("samples = 2634\nunknown_outputs = x\n")
