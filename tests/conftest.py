"""CI stage times: every test module is a stage; the end of the run prints the wall time each
took (setup, call and teardown of its tests, module fixtures included) and the total, so the
60-minute CI budget can be read off the log."""
import time
from collections import defaultdict

_STAGES: dict = defaultdict(float)
_T0 = [time.monotonic()]


def pytest_sessionstart(session):
    _T0[0] = time.monotonic()


def pytest_runtest_logreport(report):
    _STAGES[report.nodeid.split("::")[0]] += report.duration


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("CI stage times (wall, per test module)")
    for stage, sec in sorted(_STAGES.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{sec / 60:7.2f} min  {stage}")
    tr.write_line(f"{(time.monotonic() - _T0[0]) / 60:7.2f} min  total")
