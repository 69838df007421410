# ==========================================================================
# conftest.py  import path and ngspice run count of the tests
# ==========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ==========================================================================
# Run count of the tests that run ngspice
# ==========================================================================

_NGSPICE = {"tests": 0, "seconds": 0.0}


def pytest_runtest_logreport(report):
    if report.when == "call" and "ngspice" in report.keywords:
        _NGSPICE["tests"] += 1
        _NGSPICE["seconds"] += report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_line(f"ngspice: {_NGSPICE['tests']} tests ran ngspice, "
                                f"{_NGSPICE['seconds']:.0f} s in their calls")
