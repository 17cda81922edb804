# a not-built item with a status outside the list's: refused
failing: {}
not_built:
  - id: x
    what: something
    status: done
    why: test case
