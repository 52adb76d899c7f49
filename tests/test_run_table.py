"""The table of whole-converter runs: known figures, a rerun, and runs that did not finish."""

import pytest

from sabel import run_table


def make_run(folder, log, command="", tran="tran 1n 137u 0 10n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\nxdut a b sabel_cdc\n.control\n{tran}\n.endc\n.end\n")
    (folder / "run.log").write_text(log)
    (folder / "command.log").write_text(command)
    return folder


def test_known_run(tmp_path):
    folder = make_run(tmp_path / "conversion" / "typical_cdiff_0.25p",
                      "points_per_us = 5.2e+02\nTransient analysis time = 274.0\n",
                      "error_pct = 0.1796\nreruns = 0\n")
    item = run_table.row(folder)
    assert item["run"] == "conversion/typical_cdiff_0.25p"
    assert item["simulated_us"] == 137 and item["step"] == "10n"
    assert item["cpu_per_us"] == pytest.approx(2.0)
    assert item["points_per_us"] == pytest.approx(520)
    assert item["stop_us"] is None and item["figure"] == "error_pct 0.1796"
    assert "| conversion/typical_cdiff_0.25p | 137 | 10n | 520 | 274 | 2.00 | none |" in \
        run_table.table([item])


def test_rerun_is_shown_with_its_stop(tmp_path):
    folder = make_run(tmp_path / "calibration" / "fast_offset_1.5p",
                      "points_per_us = 900\nTransient analysis time = 760\n",
                      "stop_us = 52.0006\nreruns = 1\nresidual_ff = 6.4\n", "tran 1n 76u 0 2n")
    (folder / "stopped.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 5.20006e-05, timestep = 1.25e-20\n")
    item = run_table.row(folder)
    assert item["stop_us"] == pytest.approx(52.0006)
    assert item["cpu_per_us"] == pytest.approx(10.0)
    assert "stopped at 52.0006 us, rerun" in run_table.table([item])


def test_unfinished_or_garbled_runs_fail(tmp_path):
    unfinished = make_run(tmp_path / "a" / "b", "points_per_us = 500\n")
    with pytest.raises(run_table.TableError, match="no transient analysis time"):
        run_table.row(unfinished)
    garbled = make_run(tmp_path / "c" / "d", "points_per_us = lots\nTransient analysis time = 9\n")
    with pytest.raises(run_table.TableError, match="no points_per_us"):
        run_table.row(garbled)
    twice = make_run(tmp_path / "e" / "f", "points_per_us = 1\nTransient analysis time = 9\n",
                     tran="tran 1n 5u 0 10n\ntran 1n 6u 0 10n")
    with pytest.raises(run_table.TableError, match="2 transient lines"):
        run_table.row(twice)
    assert run_table.main([str(tmp_path / "nothing")]) == 1
