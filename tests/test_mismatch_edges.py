import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "mismatch_edges.py"

NOMINAL = [12.05, 12.06, 12.07, 12.08, 12.09]
FLAT = [12.0] * 5


@pytest.fixture(scope="module")
def edges():
    spec = importlib.util.spec_from_file_location("mismatch_edges", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def post_log(steps):
    lines = [f"gain_db = {16.0 + index * 0.3:.4f}" for index in range(5)]
    lines += [f"step_db = {value}" for value in steps]
    lines += [
        "step_2g0_db = 12.0747",
        "k_min = 2.4700",
        "note: hi_idle K least 2.470 at 1.90 GHz, mu least 1.002 at 0.10 GHz",
    ]
    return "\n".join(lines) + "\n"


def write_run(out, samples, corner="tt", nominal=NOMINAL):
    base = out / "spec" / "sparam"
    (base / corner).mkdir(parents=True)
    (base / corner / "post.log").write_text(post_log(nominal))
    for number, steps in enumerate(samples, start=1):
        folder = base / f"{corner}_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text(post_log(steps))
    return base


def run(out, corner="tt"):
    return subprocess.run([sys.executable, str(SCRIPT), str(out), corner],
                          capture_output=True, text=True, cwd=ROOT)


def samples_at_2g1(values):
    return [FLAT[:4] + [value] for value in values]


def test_read_steps_skips_other_figures(edges, tmp_path):
    path = tmp_path / "post.log"
    path.write_text(post_log([11.9, 11.95, 12.0, 12.05, 12.1]))
    assert edges.read_steps(path) == [11.9, 11.95, 12.0, 12.05, 12.1]


def test_edges_at_2g1(edges, tmp_path):
    write_run(tmp_path, samples_at_2g1([11.9, 12.0, 12.1]))
    nominal, samples = edges.collect(tmp_path, "tt")
    assert nominal == NOMINAL
    assert len(samples) == 3

    row = edges.edge_table(nominal, samples)[-1]
    assert row.freq_ghz == 2.1
    assert row.nominal == 12.09
    assert row.mean == pytest.approx(12.0, abs=1e-12)
    assert row.sigma == pytest.approx(0.1, abs=1e-12)
    assert row.low_edge == pytest.approx(11.7, abs=1e-12)
    assert row.high_edge == pytest.approx(12.3, abs=1e-12)
    assert (row.lowest, row.highest) == (11.9, 12.1)


def test_samples_read_in_number_order(edges, tmp_path):
    # sample_10 sorts before sample_2 by name
    values = [11.8 + 0.01 * number for number in range(1, 12)]
    write_run(tmp_path, samples_at_2g1(values))
    _, samples = edges.collect(tmp_path, "tt")
    assert [steps[-1] for steps in samples] == values


@pytest.mark.parametrize("low_margin, high_margin, side, freq_ghz", [
    (0.1, 0.2, "low", 1.9),
    (0.2, 0.1, "high", 2.1),
])
def test_closest_edge(edges, low_margin, high_margin, side, freq_ghz):
    # sigma 0.1 at both frequencies; 1.9 GHz sits low in the window and 2.1 GHz high
    low_mean = 11.4 + low_margin + 0.3
    high_mean = 12.6 - high_margin - 0.3
    samples = [
        [low_mean - 0.1] + FLAT[1:4] + [high_mean - 0.1],
        [low_mean] + FLAT[1:4] + [high_mean],
        [low_mean + 0.1] + FLAT[1:4] + [high_mean + 0.1],
    ]
    rows = edges.edge_table(NOMINAL, samples)
    edge = edges.closest_edge(rows)
    assert (edge.side, edge.freq_ghz) == (side, freq_ghz)
    assert edge.margin == pytest.approx(0.1, abs=1e-9)
    assert edges.all_inside(rows)


def test_command_prints_table(tmp_path):
    write_run(tmp_path, samples_at_2g1([11.9, 12.0, 12.1]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| 2.10 | 12.0900 | 12.0000 | 0.1000 | 11.7000 | 12.3000 | 11.9000 | 12.1000 |" in result.stdout
    assert "| 1.90 | 12.0500 | 12.0000 | 0.0000 | 12.0000 | 12.0000 | 12.0000 | 12.0000 |" in result.stdout
    assert "mean - 3 sigma at 2.10 GHz, 11.7000 dB (0.3000 dB inside)" in result.stdout
    assert "every frequency: yes." in result.stdout


def test_edge_outside_window_still_succeeds(tmp_path):
    write_run(tmp_path, samples_at_2g1([11.5, 12.0, 12.5]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "mean - 3 sigma at 2.10 GHz, 10.5000 dB (0.9000 dB outside)" in result.stdout
    assert "every frequency: no." in result.stdout


def remove_sample_2(base):
    for path in (base / "tt_sample_2").iterdir():
        path.unlink()
    (base / "tt_sample_2").rmdir()


def four_steps(base):
    (base / "tt_sample_2" / "post.log").write_text(post_log([12.0] * 4))


def nan_step(base):
    (base / "tt_sample_3" / "post.log").write_text(post_log([12.0, 12.0, "nan", 12.0, 12.0]))


def garbled_step(base):
    (base / "tt_sample_1" / "post.log").write_text(post_log([12.0, 12.0, 12.0, "12.o", 12.0]))


def missing_post_log(base):
    (base / "tt_sample_3" / "post.log").unlink()


def missing_nominal(base):
    (base / "tt" / "post.log").unlink()


def single_sample(base):
    for number in (2, 3):
        (base / f"tt_sample_{number}" / "post.log").unlink()
        (base / f"tt_sample_{number}").rmdir()


@pytest.mark.parametrize("damage, message", [
    (remove_sample_2, "tt_sample_2 missing"),
    (four_steps, "4 step_db lines"),
    (nan_step, "'nan'"),
    (garbled_step, "'12.o'"),
    (missing_post_log, "tt_sample_3/post.log: missing"),
    (missing_nominal, "tt/post.log: missing"),
    (single_sample, "1 tt_sample_K folders"),
])
def test_unreadable_run_fails(tmp_path, damage, message):
    base = write_run(tmp_path, samples_at_2g1([11.9, 12.0, 12.1]))
    damage(base)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "nothing")
    assert result.returncode != 0
    assert str(tmp_path / "nothing") in result.stderr


def test_other_corner_samples_not_counted(tmp_path):
    # ss_hot_sample_K must not count as samples of a corner named ss
    base = write_run(tmp_path, samples_at_2g1([11.9, 12.0, 12.1]), corner="ss_hot")
    (base / "ss").mkdir()
    (base / "ss" / "post.log").write_text(post_log(NOMINAL))
    result = run(tmp_path, corner="ss")
    assert result.returncode != 0
    assert "0 ss_sample_K folders" in result.stderr
