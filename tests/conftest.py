import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from breve_sizer import sizes  # noqa: E402

TABLES = ROOT / "build" / "tables"
MISMATCH = TABLES / "mismatch.json"


def run_engine(spec_path, output, *extra, tables=TABLES):
    return subprocess.run(
        [sys.executable, "-m", "breve_sizer", "size", str(spec_path), "--tables", str(tables),
         "--mismatch", str(MISMATCH), "-o", str(output), *extra],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    """The engine on the default specification: (checked sizes, predictions)."""
    # The tables come from make, which runs before pytest in make test
    assert (TABLES / "done").is_file() and MISMATCH.is_file(), "no tables in build/tables: run make tables first"
    output = tmp_path_factory.mktemp("sizing") / "sizes.json"
    result = run_engine(ROOT / "spec" / "rectifier.yaml", output)
    assert result.returncode == 0, result.stderr
    return sizes.load(output), json.loads(output.with_name("predictions.json").read_text())
