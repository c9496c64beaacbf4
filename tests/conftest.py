import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def _project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session")
def table_root():
    """The full gm/ID tables that 'make tables' builds; tests that need them fail without them."""
    root = ROOT / os.environ.get("OMEGAPOLE_TABLES", "build/gmid")
    if not any(root.glob("*.npz")):
        pytest.fail(f"no gm/ID tables in {root}: run 'make tables' first")
    return root
