"""Tests of the model grid's reading of the model bench"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_grid  # noqa: E402
import model_measure as mm  # noqa: E402


def fake_bench(monkeypatch, status, card=True, loop="loop_misses = 0"):
    """signoff sim replaced by one that leaves a run folder with a card, its loop check and an exit status."""
    def run(command, **_):
        folder = command[command.index("--out") + 1]
        corner = command[command.index("--corner") + 1]
        run_folder = os.path.join(folder, "spec", "model", corner)
        os.makedirs(run_folder, exist_ok=True)
        if card:
            with open(os.path.join(run_folder, "card.txt"), "w") as handle:
                handle.write("* card\n" + mm.format_card(dict.fromkeys(mm.CARD_KEYS, 2.0)))
        if loop is not None:
            with open(os.path.join(run_folder, model_bench.LOOP), "w") as handle:
                handle.write(loop + "\n")
        if status is not None:
            with open(os.path.join(run_folder, model_bench.STATUS), "w") as handle:
                handle.write(f"{status}\n")
        return subprocess.CompletedProcess(command, 1, "row model_agreement, missed\n", "")
    monkeypatch.setattr(model_grid.subprocess, "run", run)


def test_grid_takes_the_card_of_a_bench_that_exited_zero(tmp_path, monkeypatch):
    # signoff sim itself exits 1 here, as it does when a row is missed
    fake_bench(monkeypatch, 0)
    _, _, card = model_grid.bench_corner("tt", str(tmp_path))
    assert card["gm1"] == 2.0


@pytest.mark.parametrize("status", [1, None, "garbled"])
def test_grid_refuses_the_card_of_a_failed_bench(tmp_path, monkeypatch, status):
    fake_bench(monkeypatch, status)
    with pytest.raises(model_grid.GridError):
        model_grid.bench_corner("tt", str(tmp_path))


@pytest.mark.parametrize("loop", ["loop_misses = 1", "loop_misses = 3", None, "loop_misses = ", "loop_misses = 0.5",
                                  "misses = 0", "loop_misses = -1"])
def test_grid_refuses_a_card_whose_loop_is_apart_or_unread(tmp_path, monkeypatch, loop):
    fake_bench(monkeypatch, 0, loop=loop)
    with pytest.raises(model_grid.GridError):
        model_grid.bench_corner("tt", str(tmp_path))


def test_read_loop_misses_counts(tmp_path):
    path = tmp_path / model_bench.LOOP
    path.write_text("loop_misses = 2\n")
    assert model_grid.read_loop_misses(str(path)) == 2


def test_grid_reads_no_card_left_by_an_earlier_run(tmp_path, monkeypatch):
    # an earlier run left a standing card, then the bench leaves nothing at all
    fake_bench(monkeypatch, 0)
    model_grid.bench_corner("tt", str(tmp_path))
    monkeypatch.setattr(model_grid.subprocess, "run",
                        lambda command, **_: subprocess.CompletedProcess(command, 1, "", "crash\n"))
    with pytest.raises(model_grid.GridError):
        model_grid.bench_corner("tt", str(tmp_path))


def test_grid_needs_a_card(tmp_path, monkeypatch):
    fake_bench(monkeypatch, 0, card=False)
    with pytest.raises(model_grid.GridError):
        model_grid.bench_corner("tt", str(tmp_path))


def test_tables_name_each_corner_and_its_failure(tmp_path):
    card = dict.fromkeys(mm.CARD_KEYS, 1.0)
    card.update(gm1=1.006e-3, fp1=270.5e6, q1=0.93, cc=1.791e-12, rz=1611.0)
    results = {
        "tt": {"card": card, "steps": [(0.1, 0.4), (0.4, 0.1)], "errors": [1e-4, 3e-3], "worst": 3e-3,
               "step": (0.4, 0.1), "above": 0, "seconds": 61.0},
        "ss_cold": {"failure": "the model bench exited with 1"},
    }
    markdown, table = tmp_path / "grid.md", tmp_path / "grid.csv"
    model_grid.write_tables(str(markdown), str(table), results, 2, "abc1234", "make model_grid")
    text = markdown.read_text()
    assert "| tt | 1.006 | 270, 0.93 |" in text and "| 1.791, 1611 |" in text
    assert "| ss_cold | failed: the model bench exited with 1 |" in text
    assert "abc1234" in text
    assert table.read_text().splitlines() == ["corner,from_v,to_v,err_pct", "tt,0.10000,0.40000,0.0001",
                                              "tt,0.40000,0.10000,0.003"]


def test_worst_error_under_the_solver_resolution_is_given_as_below_it():
    assert model_grid.worst_text(0.0038) == "below 0.01"
    assert model_grid.worst_text(0.042) == "0.042"
    assert model_grid.worst_text(1.46) == "1.46"
