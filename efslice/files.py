"""File helpers shared by the writers and loaders."""
import os
import tempfile
import tomllib
from pathlib import Path

# The repository that holds the package. absolute() and not resolve(), so that a copy of the
# project made with links still reads its own files.
ROOT = Path(__file__).absolute().parent.parent


def write_atomic(path, text):
    """Write through a temporary file and a rename, so that no half-written view is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read_toml(path, error):
    """A TOML file as a dict; a missing, unreadable or garbled file raises `error` naming the file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None
