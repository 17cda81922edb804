# a NaN measured value: refused
failing:
  scm:
    schematic:
      ci:
        nf_dsb:
          limit: "<= 15 dB"
          run: "test case"
          cause: "test case"
          items: [[tt_typ_typ_27C_1V, 2, .nan]]
not_built: []
