import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_signoff_target_fails_with_no_configuration(tmp_path):
    assert shutil.which("make"), "make is not installed"
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    (tmp_path / "signoff" / "sabel.limits.toml").write_text("")
    # 'all' is taken as built, so only the sign-off step runs
    result = subprocess.run(["make", "-o", "all", "signoff"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no sign-off configuration" in result.stderr
