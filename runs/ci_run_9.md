# Clean-clone CI run 9, 2026-12-22

The whole CI was run once more on a clean clone of main at commit 60d668a, with an empty HOME: `git clone /work/main
/work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S" bash .ci/run` on the 8-core machine.
Since Clean-clone CI run 8 (98515c0) three mends were made, none of which changes a deck, a drawing or a printed
figure:

- The pdgain deck writer takes its measures' window and UI from its own constants (UI from incleva.decks). The
  bench deck and the characterisation's deck are the same byte for byte.
- layout/vco.py computes the driver rows' heights in driver_rows instead of drawing every driver into a throwaway
  cell first. The GDS is the same polygon for polygon.
- The logic cases' two no-band premise checks call one helper, and reach() prints the park level from kParkV. Every
  case's output is the same byte for byte.

Both changed Python files count in the circuit digest, so the characterisations were recorded again. Their
parameters are unchanged (runs/characterise.md section 7).

It exited 0. signoff/vco.toml gave SIGNOFF PASS and signoff/incleva.toml SIGNOFF OPEN, with every failed item in
signoff/pending.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1555 s | 7716 s user, 114 s system (130.5 CPU minutes) |
| unit tests (541 passed) | 80 s | |
| signoff/incleva.toml spec check | 1065 s | |
| signoff/incleva.toml faults (three planted faults) | 327 s | |

It was not run on two cores. The same netlists took 105.5 CPU minutes in run 8. Every bench took about a quarter
more CPU in this run (section 3), which is the run-to-run spread already recorded for this machine
(runs/ci_run_3.md, runs/ci_run_7.md).

## 2 Rows and faults

Every value in the spec check's values.csv other than the 30 mismatch samples was printed to five significant
digits and is the same as in run 8 printed the same way, and the same as in Clean-clone CI run 6 (section 4 there);
run 8's file itself was not kept, so the comparison is at those digits. The worst mismatch sample is again 6.32131 %. 49 of 58 spec items of signoff/incleva.toml passed. cp_mismatch_mc (6.32 %, tt sample 8),
logic_failures (6) and the seven flow rows stand in signoff/pending. signoff/vco.toml passed drc, lvs, pex and
ring_pushing. All four planted faults were caught: the layout's port-row slip by lvs, the pump cascode slip by
cp_mismatch (318 to 333 %), the band-search slip by logic_lock_cases (4) and the band-capacitor slip by lock_time_tt
(150 us at tt).

## 3 CPU of the command benches a corner

| Bench | tt | ss_hot | ss_cold | ff_cold | Plan |
|---|---|---|---|---|---|
| train | 378.8 | 380.4 | 375.9 | 499.1 | 180 |
| lane | 638.9 | 639.1 | 665.3 | 800.1 | 420 |
| vco | 198.8 | 213.7 | 211.5 | 225.7 | 180 |

The train bench also ran its point at ff, 105 C and 1.71 V (305.7 CPU s). cpu_budget stays in signoff/pending.
