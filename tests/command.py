# ---------------------------------------------------------------------------
# command.py  The tavis command run as a user runs it
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def start(*arguments, cwd: Path, environment: dict | None = None) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-m", "tavis", *map(str, arguments)], cwd=cwd,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT), **(environment or {})))


def tavis(*arguments, cwd: Path, environment: dict | None = None) -> subprocess.CompletedProcess:
    process = start(*arguments, cwd=cwd, environment=environment)
    stdout, stderr = process.communicate()
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def one_line_error(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]
