"""CI stage times: every test module is a stage; the end of the run prints the time each took
(setup, call and teardown of its tests, module fixtures included; under pytest-xdist the two
processes overlap, so the stages add up to more than the wall total) and the wall total, so the
60-minute CI budget can be read off the log."""
import time
from collections import defaultdict

_T0 = [time.monotonic()]


def pytest_sessionstart(session):
    _T0[0] = time.monotonic()


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    stages: dict = defaultdict(float)
    seen = set()
    for reports in tr.stats.values():         # every test report the run kept, by outcome
        for r in reports:
            key = (getattr(r, "nodeid", None), getattr(r, "when", None))
            if key[0] is None or not hasattr(r, "duration") or key in seen:
                continue
            seen.add(key)
            stages[key[0].split("::")[0]] += r.duration
    tr.section("CI stage times (per test module)")
    for stage, sec in sorted(stages.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{sec / 60:7.2f} min  {stage}")
    tr.write_line(f"{(time.monotonic() - _T0[0]) / 60:7.2f} min  wall total")


# The longest dependency chains first in the collection order. Under `-n 2 --dist loadfile`
# each module runs whole on one process; pytest-xdist (>= 3.6) hands modules out by their
# number of tests unless --no-loadscope-reorder is given, which the Makefile does: without it
# the SCM bench chain (two tests, the CI's critical path) started ~16 min in (issue 16's
# two-core rehearsal, 78.5 min).
FIRST = ("test_scm_ci_benches.py", "test_gilbert_benches.py", "test_pex_benches.py",
         "test_layout_scm_block.py", "test_layout_gilbert_block.py")


def pytest_collection_modifyitems(session, config, items):
    rank = {name: k for k, name in enumerate(FIRST)}
    items.sort(key=lambda it: rank.get(it.nodeid.split("::")[0].split("/")[-1], len(FIRST)))
