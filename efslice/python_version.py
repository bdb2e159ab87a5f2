"""The Python that efslice supports; runs as a script under any Python 3 before the venv exists."""
import sys

SUPPORTED = (3, 11)


def problem(version, executable):
    """A message when `version` is not the supported one, else None."""
    if tuple(version[:2]) == SUPPORTED:
        return None
    found = ".".join(str(part) for part in version[:3])
    wanted = ".".join(str(part) for part in SUPPORTED)
    return f"{executable} is Python {found}; efslice needs Python {wanted}"


if __name__ == "__main__":
    message = problem(sys.version_info, sys.executable)
    if message:
        print(message, file=sys.stderr)
        sys.exit(1)
