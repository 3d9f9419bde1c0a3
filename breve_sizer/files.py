"""Whole-or-nothing writes that leave an unchanged file, and its date, alone."""

import hashlib
import json
import os
import tempfile
from pathlib import Path

import yaml


def write_text(text, path):
    """Write text to path whole or not at all. Return False when the file already holds it.

    Keeping an unchanged file's date is what lets make follow content and not dates.
    """
    path = Path(path)
    try:
        if path.read_text(encoding="utf-8") == text:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        os.chmod(temporary, 0o644)
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return True


def write_json(data, path):
    return write_text(json.dumps(data, indent=2, sort_keys=True) + "\n", path)


def read_yaml(path, error, what="YAML or JSON"):
    """Data of a UTF-8 YAML file. Every failure raises error with one line naming the file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as problem:
        raise error(f"{path}: can't read ({problem.strerror})") from None
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not UTF-8 text (byte 0x{problem.object[problem.start]:02x}"
                    f" at offset {problem.start})") from None
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as problem:
        where = getattr(problem, "problem_mark", None)
        line = f" at line {where.line + 1}" if where else ""
        raise error(f"{path}: not valid {what}{line}") from None


def source_key(*paths):
    """Hash of the files that generate a product, so a rebuild follows their content, not their dates."""
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def current(stamp, key, products):
    """True when stamp holds key and every product exists."""
    try:
        return Path(stamp).read_text(encoding="utf-8").strip() == key and all(Path(path).is_file() for path in products)
    except (OSError, UnicodeDecodeError):
        return False
