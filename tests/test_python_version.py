import subprocess
import sys
from pathlib import Path

import pytest

from efslice.python_version import problem

SCRIPT = Path(__file__).resolve().parent.parent / "efslice" / "python_version.py"


def test_supported_version():
    assert problem((3, 11, 7, "final", 0), "/opt/python3.11") is None


@pytest.mark.parametrize("version", [(3, 10, 14), (3, 12, 0), (3, 13, 5), (2, 7, 18)])
def test_other_versions_name_what_was_found(version):
    message = problem(version, "/usr/bin/python3")
    found = ".".join(map(str, version))
    assert message == f"/usr/bin/python3 is Python {found}; efslice needs Python 3.11"


def test_script_passes_under_the_test_python():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == ""
