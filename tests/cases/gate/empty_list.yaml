# An open list with nothing failing and nothing left to build (tests/test_gate.py).
failing: {}
not_built: []
