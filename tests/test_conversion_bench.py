"""The converter decks' composition and fallback rerun, and the agreement of model and transistors."""

import numpy as np
import pytest

from sabel import conversion_bench, converter_run
from sabel.measure import WINDOW, agreement_pct, conversion_window
from sabel.waves import WaveformError


def test_agreement_known_answer_in_both_orders():
    model = [1] * 96 + [0] * 32          # 0.75
    transistors = [1] * 94 + [0] * 34    # 0.734375
    assert agreement_pct(model, transistors) == pytest.approx(1.5625)
    assert agreement_pct(transistors, model) == pytest.approx(1.5625)
    assert agreement_pct(model, model) == 0.0


def test_agreement_rejects_short_or_garbled_windows():
    with pytest.raises(WaveformError):
        agreement_pct([1] * 127, [1] * 128)
    with pytest.raises(WaveformError):
        agreement_pct([1] * 127 + [2], [1] * 128)


def test_window_starts_three_us_after_enable():
    edges = np.arange(200) * 1e-6 + 0.5e-6
    bits = np.zeros(200, dtype=int)
    bits[8] = 1  # the edge at 8.5 us, the first at or after 5 us + 3 us
    window = conversion_window(bits, edges, 5e-6)
    assert len(window) == WINDOW and window[0] == 1 and window.sum() == 1
    with pytest.raises(WaveformError):
        conversion_window(bits[:100], edges[:100], 5e-6)


def test_compose_inlines_the_top_level_and_repeats_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 0\n.param vdd=1.08\n.param cdiff=-0.4p\n")
    (tmp_path / "build").mkdir()
    text = converter_run.compose(conversion_bench.DECK.read_text(), header,
                                 tmp_path / "cells.spice", tmp_path)
    lines = text.splitlines()
    assert "$ROOT" not in text
    assert ".subckt sabel_cdc" in text and "sabel_ctrl_vvp" in text
    assert lines[-1] == ".end" and lines[-2] == ".param cdiff=-0.4p"
    # the deck's own default comes first, so the corner's value wins
    assert text.index(".param cdiff=0.25p") < text.index(".param cdiff=-0.4p", 50)
    assert (tmp_path / "sabel_ctrl.vvp").is_file()


def test_compose_fails_without_end(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(converter_run.BenchError):
        converter_run.compose("title\nr1 a 0 1k\n", header, tmp_path / "cells.spice",
                              tmp_path)


def test_rerun_step_replaces_only_the_maximum_step():
    deck = "title\n.control\ntran 1n 76u 0 10n\nmeas tran x avg v(a) from=1u to=2u\n.endc\n.end\n"
    rerun = converter_run.with_step(deck, "2n")
    assert "tran 1n 76u 0 2n\n" in rerun
    assert rerun.replace("0 2n\n", "0 10n\n") == deck
    with pytest.raises(converter_run.BenchError):
        converter_run.with_step(deck.replace("tran 1n 76u 0 10n\n", ""), "2n")
    with pytest.raises(converter_run.BenchError):
        converter_run.with_step(deck + "tran 1n 5u 0 10n\n", "2n")


def test_stop_time_read_from_the_log():
    log = ("Note: Dynamic gmin stepping completed\n"
           "doAnalyses: TRAN:  Timestep too small; time = 5.20006e-05, timestep = 1.25e-20: "
           "cause unrecorded.\n")
    assert converter_run.stop_time(log) == pytest.approx(52.0006e-6)
    assert converter_run.stop_time("No. of Data Rows : 72052\n") is None
