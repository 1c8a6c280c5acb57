import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_missing_run_fails_with_its_path(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "datasheet.py"), str(tmp_path / "run"), str(tmp_path / "array"),
         str(tmp_path / "datasheet.md")],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert str(tmp_path / "run") in result.stderr
    assert not (tmp_path / "datasheet.md").exists()
