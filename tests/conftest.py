# ==========================================================================
# conftest.py  import path and ngspice run count of the tests
# ==========================================================================

import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ==========================================================================
# Run count of the tests that run ngspice
# ==========================================================================

_NGSPICE = {"tests": 0, "seconds": 0.0, "count": None}


def pytest_configure(config):
    # Every ngspice process of the session, pool workers included, adds a line
    from aldric.spice import COUNT_VARIABLE
    handle, name = tempfile.mkstemp(prefix="ngspice_count_", suffix=".txt")
    os.close(handle)
    os.environ[COUNT_VARIABLE] = name
    _NGSPICE["count"] = Path(name)


def pytest_runtest_logreport(report):
    if report.when == "call" and "ngspice" in report.keywords:
        _NGSPICE["tests"] += 1
        _NGSPICE["seconds"] += report.duration


def pytest_terminal_summary(terminalreporter):
    from aldric.spice import NGSPICE, counted_sessions
    sessions, stand_ins = counted_sessions(_NGSPICE["count"], NGSPICE)
    _NGSPICE["count"].unlink(missing_ok=True)
    terminalreporter.write_line(f"ngspice: {sessions} sessions, {_NGSPICE['tests']} tests ran "
                                f"ngspice, {_NGSPICE['seconds']:.0f} s in their calls; "
                                f"{stand_ins} runs of stand-in executables")
