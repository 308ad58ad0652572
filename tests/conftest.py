import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
DECKS = ("rc_ac", "rc_tran", "rc_noise")


@pytest.fixture(scope="session")
def raw_files(tmp_path_factory):
    """The raw files that the decks of tests/cases write, made by ngspice once a session."""
    folder = tmp_path_factory.mktemp("raw")
    for deck in DECKS:
        shutil.copy(CASES / f"{deck}.sp", folder)
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"ngspice failed on tests/cases/{deck}.sp:\n{done.stdout}{done.stderr}")
    return folder
