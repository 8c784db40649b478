"""SPRIG cells for IHP SG13G2"""

import json
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


def read_toml(path, error, what):
    """A TOML file as a dict; a missing or garbled file raises error"""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None


def read_json(path, error, missing):
    """A JSON file; a missing file raises error with the words missing, a garbled one with the parser's reason"""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError:
        raise error(f"{path}: {missing}") from None
    except ValueError as reason:
        raise error(f"{path}: not valid JSON ({reason})") from None
