# Chirmix mixers: 2.4 GHz down-conversion at 1.0 V in IHP SG13G2

Two candidate mixers for a 2.4 GHz receiver whose rail sags to 1.0 V (RF 2.4 GHz, LO 2.39 GHz,
IF 10 MHz), designed to one specification table and signed off the way a tape-out team would:

1. a double-balanced switched-current-mirror (SCM) mixer with a 3-bit M2 trim (a = 0.5 ... 2.25,
   a = 1 at code 2) and an IF offset DAC — the central block;
2. a Gilbert cell with PMOS current reuse and current bleeding.

The customer's brief is `../shared/BRIEF.md`; the papers behind it are in `../shared/reference/`.

## The two commands

```
make test      # CI: installs the venv, prints the spec table, runs the test suite
make signoff   # main job: device tables, hand analysis, block layout (DRC/LVS), every SCM bench over
               # the signoff set on the schematic and on the extracted netlist, kpex peer, datasheet;
               # the Gilbert cell over the signoff set; the comparison with its supply sweep
```

Each installs what it needs: a Python venv in `.venv` from `pyproject.toml` (numpy, scipy,
matplotlib, PyYAML, klayout, pytest, pytest-xdist from PyPI). The machine must have ngspice (>= 45 with OSDI),
xschem and the IHP kit under `$PDK_ROOT/ihp-sg13g2`; the Makefile exports `PDK=ihp-sg13g2` and
stops with a one-line message naming what is missing. `.ci/run` calls `make test`.
No package stands in for one named in the brief so far; klayout-pex is installed from PyPI into
its own venv (build/kpex-venv, the machine's Python 3.12) by `make kpex` (part of `make signoff`);
where it does not install, the reason is printed, the datasheet's kpex column says
"unavailable" and the run goes on.

Other targets: `make devices` (device tables), `make hand` (hand analysis),
`make spec` (print the table), `make check-spec RESULTS=file.json` (hold results to the table),
`make bench-ci` (the SCM benches' CI short form on the schematic and on the extracted netlist,
then the Gilbert cell's, each followed by its gate; writes build/reports/<block>/),
`make kpex` (install the extraction peer), `python -m chirmix.compare` (both blocks side by side
and the supply sweep 1.2 -> 0.9 V: reports/comparison.md), `python -m chirmix.rfpath` (the SCM's
static RF path with the LO frozen, schematic against the extracted core, and the loss per fF on
its gate nets: reports/scm/rfpath.md; part of `make signoff`).

What `make test` (CI) holds:
- unit tests of the simulation core, corners, spec checker and gate;
- the CI short form of every SCM bench (tt/ss/ff at 27 C and 1.0 V: the end and nominal codes
  in transient at each corner with the DC mirror ratios of all eight codes for monotonicity (make
  signoff runs every code in transient), an 8-seed Monte
  Carlo, the running-LO noise transient (one seed per condition), the 0.9 V point and the 0 dBm compression point), held to the table by
  `python -m chirmix.gate`: every failing row must be listed in `specs/open_rows.yaml` with its
  measured value, cause and fix, and every listed row must still fail (the datasheet prints FAIL
  for them; the limits are unchanged). Open today (schematic): the SCM's gain row at every
  condition (-3.6 to -4.9 dB with the physical tau_sw) and DSB NF; the Gilbert cell's gain row
  (high, at tt/ss) and IIP3 (specs/open_rows.yaml, docs/scm_status.md);
- noise (issue 16; docs/ports.md "DSB NF"): NF from `.noise` with the LO frozen, every
  contributor listed, pre-switch noise taken at the LO harmonics' sidebands (the frozen-LO
  model, the row's), held against a running-LO transient in which every contributor worth
  >= 1 % is a trnoise source sized from the running operating point (chirmix.benches.noise,
  noise_running), at every condition and view; the datasheets carry both NFs, the contributor
  table and the source folding; known answers (tests/test_noise_known_answer.py,
  tests/cases/known_answer/ka_noise_*.sp): a resistor network's textbook NF, an ideal
  commutator's pi^2/8, a contributor planted at twice its PSD, swapped source and load noise,
  trnoise's generators, the larger of two disagreeing NFs and the group that causes it;
- the measurements themselves against known answers (tests/test_known_answer.py,
  tests/cases/known_answer/ka_mixer.sp: an ideal double-balanced commutator with a trapezoidal
  LO of known edges, and a cubic with an analytic IIP3, through the same gain bench and
  measurement code): tau_sw (gate edge and conduction, rising and falling apart), CCG,
  Z_in/S11, input pole, transducer and voltage gain, two-level IIP3 with its slope gate, and
  the planted measurement errors each must expose (half-gain copy, swapped LO/LOB, IF+/IF-
  swapped in the wiring or relabelled, rising for falling, min for max); the switching
  measurement on synthetic edges (tests/test_switching.py);
- the planted faults (half-width M2 finger fails the a = 1 gain row and drops CCG by the
  2.5 dB only it can cause, since the good copy fails that row too today; the Gilbert cell's
  half-width transconductor fails the table: its feedthrough row, since its CCG is normalised by
  the quad's tail current and cannot see it, reports/comparison.md);
- the Gilbert cell's CI short form by the same harness (tt/ss/ff, 8-seed Monte Carlo, its own
  open rows in `specs/open_rows.yaml`); the trim row is the SCM's only (`blocks:` in the table,
  with its reason; the Gilbert datasheet says n/a);
- the Gilbert block layout (chirmix/layout/gilbert_block.py, from the SCM block's primitives and
  router): kit DRC clean, kit LVS match, core area, closed guard ring, LVS catching the
  half-width transconductor; its post-layout CI short form (chirmix/blocks_pex_gilbert.py: the
  three core rows extracted, the quad a cell of its own so its pins carry the gain row's tail
  and IF currents, and the block's wiring outside the rows from the whole-block extraction)
  held by the gate, and the extracted rows' devices alone reproducing the
  schematic;
- the SCM block layout (core, leaf cells, whole block): kit DRC clean, kit LVS match against
  the xschem netlist, core area, and the planted IF short, opened LO gate, poly spacing and
  guard-ring faults;
- extraction: closed-form structures, planted table faults, the extracted core in ngspice, the
  extracted devices alone reproducing the schematic, the planted IF+/IF- short failing LVS
  and the post-layout gain row, and the static RF-path loss of the extracted core accounted
  for by its gate-net C within 0.2 dB, with the block's wiring outside the core adding to it
  (chirmix.rfpath, chirmix.block_wiring, tests/test_rfpath.py);
- the post-layout CI short form (`signoff --view pex --set ci`): every bench on the extracted
  core and the block's wiring outside it (whole-block extraction minus the core's,
  chirmix.block_wiring) inside the schematic rest of the block at tt, ss and ff (nominal code), with
  DC trim ratios at each corner and no Monte Carlo (the table's `mc_runs_ci_pex`, with its
  reason), held by `python -m chirmix.gate --view pex` against the pex entries of
  `specs/open_rows.yaml` (docs/scm_status.md, "Post-layout");
- the layout primitives (MOS, rppd, cmim, via stacks, rings, common-centroid placer) swept over
  sizes, DRC-clean on the kit's full deck (`--no_density`: density and fill apply to a finished
  tile, not to cells) and LVS-matched against each generator's own netlist, with planted DRC,
  LVS and layout-check faults.
The tests run in two processes (pytest-xdist, `-n 2 --dist loadfile --no-loadscope-reorder`:
one test module per process at a time, in the collection order of tests/conftest.py), so the single-threaded layout, DRC/LVS and extraction stages overlap the
ngspice benches; the run ends with the wall time of each stage (test module) and the total.
Measured CI time: the landing CI of stop 13 ran in 944 s on this workplace's eight-core
machine. The rehearsal `taskset -c 0,1 bash .ci/run` on a fresh clone (two pinned cores, other
jobs on the remaining six) is the two-core figure: 45.2 min (175 passed) at stop 13; 48.2 min
(193 passed) with the issue-15 measurements (stages: SCM CI benches 34.7 min, Gilbert benches
25.9, test_pex_benches 6.2, every layout module under 1.8; the two processes overlap), 3 min
over the 45 min target and well inside the 120 min limit; 54.3 min (193 passed) on the final
code of issue 15 with the six other cores busy with both blocks' CI sets for 30 of those
minutes (SCM CI benches 40.9 min). A 20 ps step for the higher IIP3
level would have saved ~30 % of those runs, but moved the extracted SCM's IIP3 at ss by
0.43 dB, so it was not taken. What issue 15 added: a second
two-tone level per condition and view, the two-tone record 100 ns longer (the IF pole's
ringing), the worst-code core-current run and the Id(Vg) sweep in every gain run (< 1 s).
Issue 16 (noise with the LO running, at every CI condition and view) costs: the rehearsal on
a clean clone pinned to two cores (`taskset -c 0,1 bash .ci/run`, commit f77b19c) ran 78.5 min,
205 passed: SCM CI benches 61.0 min (it started ~16 min in: pytest-xdist hands out the modules
with the most tests first unless --no-loadscope-reorder, which the Makefile now passes), Gilbert benches 43.0, test_pex_benches 6.9, the noise known
answers 4.1. The running-LO noise transients (400 ns, one per condition and view, SCM 4-6 min
of one core each, Gilbert 2-3) and the group runs of a disagreement (two more; in that
rehearsal also for chance disagreements, now only beyond 1 dB + 2 sd) are the difference.
Over the 45 min target and the brief's 60 min on two cores; within the 120 min limit. The
final code of issue 16 (commit b172e39, modules in collection order) ran on a clean clone
on this machine's eight cores in 30.4 min, 205 passed (SCM CI benches 27.8 min, the critical
path, now first; Gilbert 14.8); its two-core figure was not re-measured.

Next cuts: a 20 ps step for the noise transient (-25 % of its time; to be validated on longer records), and the duplicated SCM core and block extraction between
tests/test_pex_benches.py and the post-layout CI bench.
kpex is not part of `make test` (its install and its bench set add ~10 min); `make signoff`
runs it. `JOBS=N` sets the number of parallel ngspice jobs (default: all cores).

## Layout of the repository

```
specs/mixer.yaml        the specification table (brief wording and figure, limit, conditions)
specs/conditions.yaml   named condition sets (ci, signoff)
design/*.yaml           design choices that the hand analysis turns into sizes
docs/ports.md           port and measurement definitions
docs/hand_analysis.md   generated: hand analysis of both blocks (make hand)
chirmix/                pdk (kit paths), corners, sim (parallel ngspice), measure, xschem,
                        devices (characterisation), devtables, hand, spec (table checker)
xschem/                 project xschemrc; devices/ (characterisation DUTs), scm/ (the SCM mixer, hierarchical),
                        gilbert/ (the Gilbert cell; it reuses the SCM's bias, CMFB and DAC cells)
chirmix/benches/        gain (one/two-tone), noise (frozen LO, both models), noise_running (LO running,
                        trnoise per contributor), offset (MC + DAC calibration), dcop,
                        rfpath (static RF path at f_RF with the LO frozen)
chirmix/layout/         own layout primitives in klayout.db (tech: kit layers and rules read at run
                        time; geom, mos, passives, routing, rings, placer), verify (kit DRC/LVS
                        harness), layout_check (dummies, guard ring), picture (PNG)
chirmix/extract/        own R and C extraction in klayout.db from the kit's itf and magic tables
                        (kit_tables, netgeom, caps, resnet, rc), closed-form validation, and
                        kpex_peer (klayout-pex in its own Python 3.12 venv under build/)
chirmix/blocks_pex.py   the SCM block with its extracted core, for the post-layout benches
chirmix/block_wiring.py the block's wiring outside the core (whole-block minus core extraction)
chirmix/rfpath.py       static RF path, schematic against both post-layout views (reports/scm/rfpath.md)
chirmix/blocks_pex_gilbert.py   the Gilbert cell with its extracted core rows
chirmix/compare.py      both blocks side by side, supply sweep (reports/comparison.md)
specs/open_rows.yaml    rows that fail today, with cause and fix; the CI gate holds them strictly
reports/scm/            generated, committed: datasheet.md (signoff set; stale until make signoff reruns
                        it after issues 15 and 16), summary.json, plots; ci/: the CI set's datasheet (the
                        current figures: python -m chirmix.signoff --set ci --report-only --out reports/scm/ci)
reports/gilbert/        the same for the Gilbert cell
chirmix/benches/switching.py  tau_sw from the physical switching: gate edge, and conduction from Id(Vg)
tests/cases/known_answer/     the known-answer mixer (ideal commutator, cubic) for the measurement tests
reports/comparison.md   generated (chirmix.compare): both blocks on every row, supply sweep, papers;
                        reports/comparison_notes.md is its hand-written reasoning, appended
reports/devices/        generated, committed: gmid.csv, mismatch.csv, passives.csv, corners.csv, devices.png
tests/cases/            test inputs written by the project; tests/fixtures/ for files from elsewhere
build/                  git-ignored: netlists, run folders (one per job, with the kit's .spiceinit)
```

## How simulation runs
Each ngspice job gets its own folder under `build/runs/` with the deck and a copy of the kit's
`libs.tech/ngspice/.spiceinit`. Conditions are data (`chirmix/corners.py`): MOS tt/ss/ff/sf/fs
paired with rppd/cmim corners (ss with wcs, ff with bcs), temperature, supply, and an optional
Monte Carlo seed that loads the `*_mismatch` sections and runs `setseed N; mc_source`. Jobs run
in parallel on all cores with a progress line each (`[17/58] dev_nmos_L0.5 tt_typ_typ_27C_1V ok`).
A run whose log shows non-convergence or a missing model fails; it is never skipped.
