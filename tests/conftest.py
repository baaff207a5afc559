import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def case(request):
    """A folder of tests/cases named after the test module, written by the test and removed after it."""
    folder = ROOT / "tests" / "cases" / request.module.__name__.removeprefix("test_")
    folder.mkdir(parents=True, exist_ok=True)
    yield folder
    shutil.rmtree(folder)


def run_post(script, folder, **environment):
    """A bench's post script run as signoff runs it, on a folder of the test's own."""
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"} | {
        f"SIGNOFF_{name.upper()}": value for name, value in environment.items()}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script)], capture_output=True, text=True, env=environment)
