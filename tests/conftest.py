"""One fresh build of the library for the whole session: cells, extraction, characterization."""
import os
from pathlib import Path

import pytest
import yaml

os.environ["PDK"] = "ihp-sg13g2"

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def damages():
    return yaml.safe_load((CASES / "damages.yaml").read_text())


@pytest.fixture(scope="session")
def fresh():
    from grpadff import build_cells, char, pex
    build_cells.build()
    pex.main()
    char.main()
    return True


@pytest.fixture
def damaged_dir(tmp_path):
    return tmp_path / "damaged"
