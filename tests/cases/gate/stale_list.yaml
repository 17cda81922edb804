# Lists an iip3 failure that tests/cases/spec/good_ci.json does not have: the gate must fail.
failing:
  scm:
    pex:
      ci:
        iip3:
          limit: ">= 0 dBm"
          run: "test case"
          cause: "test case"
          items:
            - [ss_wcs_wcs_27C_1V, null, -0.5]
not_built: []
