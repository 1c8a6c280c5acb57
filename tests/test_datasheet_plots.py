import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "datasheet_plots.py"


def test_missing_run_folder_is_named_and_draws_nothing(tmp_path):
    run = tmp_path / "no_run"
    out = tmp_path / "png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert str(run / "spec" / "sparam" / "tt" / "hi_idle.txt") in result.stderr
    assert "missing" in result.stderr
    assert not out.exists()
