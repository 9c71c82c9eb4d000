# ==============================================================================
# test_plots.py : datasheet figures from bench logs
# ==============================================================================

import pytest

from jinsa import plots, trim


def write_logs(run, drop=None):
    for corner in plots.CORNERS:
        lines = ["corner: 1.2 V, 27 C", "model_yield_pct = 99.5", "yield_pct = 99.5"]
        lines += [f"trim_code{code} dice = x" for code in range(2)]
        lines += [f"trim_code{code}_dice = {200 if code == 3 else 0}" for code in range(8)]
        lines += [f"trim_reject_{reason}_dice = 0" for reason in trim.REJECTS]
        if drop:
            lines = [line for line in lines if not line.startswith(drop)]
        folder = run / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_figures_reads_name_equals_number():
    found = plots.figures("a_b = 1.5\nnot a figure\nc = text\nd e = 2\n")
    assert found == {"a_b": 1.5}


def test_yield_histogram_from_logs(tmp_path):
    write_logs(tmp_path)
    plots.yield_histogram(tmp_path / "yield.png", run=tmp_path)
    assert (tmp_path / "yield.png").stat().st_size > 1000


def test_yield_histogram_fails_on_a_missing_count(tmp_path):
    write_logs(tmp_path, drop="trim_code5_dice")
    with pytest.raises(KeyError):
        plots.yield_histogram(tmp_path / "yield.png", run=tmp_path)
