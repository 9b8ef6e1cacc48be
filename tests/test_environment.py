"""The project's own Python environment."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / "build/venv/bin/python"


def test_environment_imports_this_clone(tmp_path):
    # Start outside the clone, so that only the environment's install can find midac
    assert PYTHON.is_file(), f"{PYTHON} is missing; make builds it"
    done = subprocess.run([str(PYTHON), "-c", "import midac, sys; print(midac.__file__); print(sys.prefix)"],
                          cwd=tmp_path, capture_output=True, text=True)
    print(f"environment: {done.stdout.strip()}")
    assert done.returncode == 0, done.stderr
    module, prefix = done.stdout.split()
    assert Path(module).resolve() == ROOT / "midac/__init__.py"
    assert Path(prefix).resolve() == ROOT / "build/venv"


def test_environment_does_not_see_the_system_packages():
    config = (ROOT / "build/venv/pyvenv.cfg").read_text()
    assert "include-system-site-packages = false" in config
