# 'codes' is not a key of a row entry: refused, not ignored
failing:
  scm:
    schematic:
      ci:
        nf_dsb:
          limit: "<= 15 dB"
          run: "test case"
          cause: "test case"
          codes: [2]
          items: [[tt_typ_typ_27C_1V, 2, 22.8]]
not_built: []
