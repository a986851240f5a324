"""Input files"""

import tomllib
from pathlib import Path

from bados.errors import BadosError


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
