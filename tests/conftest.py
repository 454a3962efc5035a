# ------------------------------------------------------------------------------
# conftest.py    shared fixtures of the measurement tests
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import waveforms  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    waveforms.write_all(folder)
    return folder
