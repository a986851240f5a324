"""Input files"""

import math
import tomllib
from pathlib import Path

from bados.errors import BadosError

# Kinds of value that a schema names, with what the error message asks for
KINDS = {
    "number": "a number",
    "positive": "a positive number",
    "nonnegative": "a number of zero or more",
    "count": "a whole number of one or more",
    "text": "a text string",
    "texts": "a list of text strings",
    "positives": "a list of positive numbers in increasing order",
}


def read_toml(path, what, hint=""):
    """A TOML file as a dict; a missing or garbled file is a BadosError naming `what`"""
    path = Path(path)
    if not path.is_file():
        raise BadosError(f"{what} {path} is missing" + (f"; {hint}" if hint else ""))
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BadosError(f"{what} {path} is not valid TOML: {error}") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def valid(kind, value):
    """Whether value is of the schema kind"""
    if kind not in KINDS:
        raise ValueError(f"unknown schema kind {kind!r}")
    if kind == "number":
        return is_number(value)
    if kind == "positive":
        return is_number(value) and value > 0
    if kind == "nonnegative":
        return is_number(value) and value >= 0
    if kind == "count":
        return isinstance(value, int) and not isinstance(value, bool) and value >= 1
    if kind == "text":
        return isinstance(value, str) and value != ""
    if kind == "texts":
        return isinstance(value, list) and len(value) > 0 and all(valid("text", item) for item in value)
    return (isinstance(value, list) and len(value) > 0 and all(valid("positive", item) for item in value)
            and all(low < high for low, high in zip(value, value[1:])))


def check_schema(data, path, what, schema):
    """Check every section and key of data against schema {section: {key: kind}}.

    Missing sections and keys are reported before unknown ones, and a value of the
    wrong kind names its key and what was expected.
    """
    where = f"{what} {path}"
    missing, unknown, wrong = [], [], []
    for section, keys in schema.items():
        table = data.get(section)
        if table is None:
            missing.append(f"[{section}]")
            continue
        if not isinstance(table, dict):
            wrong.append(f"[{section}] must be a table")
            continue
        for key, kind in keys.items():
            if key not in table:
                missing.append(f"[{section}] {key} ({KINDS[kind]})")
            elif not valid(kind, table[key]):
                wrong.append(f"[{section}] {key} = {table[key]!r} must be {KINDS[kind]}")
        unknown += [f"[{section}] {key}" for key in table if key not in keys]
    unknown += [f"[{section}]" for section in data if section not in schema]
    if missing:
        raise BadosError(f"{where} lacks " + ", ".join(missing))
    if wrong:
        raise BadosError(f"{where}: " + "; ".join(wrong))
    if unknown:
        raise BadosError(f"{where} has unknown keys " + ", ".join(unknown))
