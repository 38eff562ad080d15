import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture
def run_module():
    """Run a measure module as signoff does, from the project root, without SIGNOFF_DIR."""

    def run(module, *arguments, folder=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run(
            [sys.executable, "-m", module, *map(str, arguments)],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=120,
        )

    return run
