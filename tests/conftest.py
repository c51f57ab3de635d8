import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def magic(script, environment, cwd=ROOT):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    return subprocess.run(command, cwd=cwd, env={**os.environ, **environment}, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


@pytest.fixture(scope="session")
def tools():
    missing = [tool for tool in ("magic", "xschem", "make") if shutil.which(tool) is None]
    if missing or not os.environ.get("PDK_ROOT"):
        pytest.fail(f"tests need magic, xschem, make and PDK_ROOT; missing: {missing or 'PDK_ROOT'}")
    return ROOT
