# a row without its cause: refused
failing:
  scm:
    schematic:
      ci:
        nf_dsb:
          limit: "<= 15 dB"
          run: "test case"
          items: [[tt_typ_typ_27C_1V, 2, 22.8]]
not_built: []
