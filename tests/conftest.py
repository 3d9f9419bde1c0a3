import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from breve_sizer import sizes  # noqa: E402

TABLES = ROOT / "build" / "tables"
MISMATCH = TABLES / "mismatch.json"
SPEC = ROOT / "spec" / "rectifier.yaml"
BUILT = ROOT / "build" / "sizing"
BUILT_FILES = ("sizes.json", "predictions.json", "sizes.key")


def run_engine(spec_path, output, *extra, tables=TABLES):
    return subprocess.run(engine_command(spec_path, output, *extra, tables=tables), cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def size_from_build(spec_path, folder, built=BUILT):
    """The engine into folder, starting from copies of the build's sizes, predictions and stamp.

    The engine stops at the copied stamp when it holds the hash of all that the engine reads
    and of both products, and sizes in full otherwise. Only the copies are ever written.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name in BUILT_FILES:
        if (built / name).is_file():
            shutil.copyfile(built / name, folder / name)
    return run_engine(spec_path, folder / "sizes.json", "--stamp", str(folder / "sizes.key"))


@pytest.fixture(scope="session")
def sized_run(tmp_path_factory):
    """The engine's run on the default specification: (completed process, its folder)."""
    # The tables come from make, which runs before pytest in make test
    assert (TABLES / "done").is_file() and MISMATCH.is_file(), "no tables in build/tables: run make tables first"
    folder = tmp_path_factory.mktemp("sizing")
    result = size_from_build(SPEC, folder)
    assert result.returncode == 0, result.stderr
    return result, folder


@pytest.fixture(scope="session")
def sized(sized_run):
    """The engine on the default specification: (checked sizes, predictions)."""
    folder = sized_run[1]
    return sizes.load(folder / "sizes.json"), json.loads((folder / "predictions.json").read_text())


# The two tests that run the whole engine start it when the suite is collected, so that the
# rest of the suite runs while it sizes. Each test then waits for its own run.
BACKGROUND_CASES = {
    "test_unmeetable_specification_names_the_failing_budget": "spec_two_levels_supply_60ua.yaml",
    "test_choice_with_levels_reversed": "spec_two_levels_reversed.yaml",
}
_background = {}


def engine_command(spec_path, output, *extra, tables=TABLES):
    return [sys.executable, "-m", "breve_sizer", "size", str(spec_path), "--tables", str(tables),
            "--mismatch", str(MISMATCH), "-o", str(output), *extra]


def pytest_collection_finish(session):
    if not ((TABLES / "done").is_file() and MISMATCH.is_file()):
        return
    wanted = {item.originalname for item in session.items} & set(BACKGROUND_CASES)
    for test in sorted(wanted):
        folder = Path(tempfile.mkdtemp(prefix="engine_"))
        case = ROOT / "tests" / "cases" / "specs" / BACKGROUND_CASES[test]
        command = engine_command(case, folder / "sizes.json", "--stamp", str(folder / "sizes.key"))
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   stdin=subprocess.DEVNULL)
        _background[test] = (process, folder)


def pytest_sessionfinish(session):
    for process, folder in _background.values():
        if process.poll() is None:
            process.kill()
            process.communicate()
        shutil.rmtree(folder, ignore_errors=True)


def background_engine(test, tmp_path):
    """(completed process, folder) of the engine on a test's case, started at collection or run now."""
    case = ROOT / "tests" / "cases" / "specs" / BACKGROUND_CASES[test]
    if test not in _background:
        result = run_engine(case, tmp_path / "sizes.json", "--stamp", str(tmp_path / "sizes.key"))
        return result, tmp_path
    process, folder = _background[test]
    stdout, stderr = process.communicate()
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr), folder
