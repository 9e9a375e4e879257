# Clean-clone CI run 8, 2026-12-22

The whole CI was run once on a clean clone of main at commit 98515c0, with an empty HOME: `git clone /work/main
/work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S" bash .ci/run` on the 8-core machine.
Since Clean-clone CI run 7 (7f75c4a) the sources were tidied without a change to any circuit, row or figure: the
model's stimulus moved out of its blocks and its drivers were renamed, the Python writes every .control block and
reads CPU time through one helper each, the pdgain deck is written by incleva/pdgain_deck.py, the target frequency,
park level and band count are defined once, and the register map is defined in incleva_pkg.sv and generated into
model/registers.h. cells/vco.spice changed in its comments alone. The characterisations were recorded again for the
new circuit digest with the same parameters (runs/characterise.md section 7).

It exited 0. signoff/vco.toml gave SIGNOFF PASS and signoff/incleva.toml SIGNOFF OPEN, with every failed item in
signoff/pending.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1307 s | 6237 s user, 93 s system (105.5 CPU minutes) |
| unit tests (541 passed) | 77 s | |
| signoff/incleva.toml spec check | 876 s | |
| signoff/incleva.toml faults (three planted faults) | 283 s | |

It was not run on two cores.

## 2 Rows and faults

Every row printed the same figure at every corner as in Clean-clone CI run 6 (section 4 there), to the digits that
record gives, and the train, lane and logic benches at tt gave the same values to every printed digit as before the
tidy (runs/source_tidy.md). 49 of 58 spec items of signoff/incleva.toml passed, and cp_mismatch_mc (6.32 %, tt
sample 8), logic_failures (6) and the seven flow rows stand in signoff/pending. signoff/vco.toml passed drc, lvs,
pex and ring_pushing. All four planted faults were caught: the layout's port-row slip by lvs, the pump cascode slip
by cp_mismatch (318 to 333 %), the band-search slip by logic_lock_cases (4) and the band-capacitor slip by
lock_time_tt (150 us at tt).

## 3 CPU of the command benches a corner

| Bench | tt | ss_hot | ss_cold | ff_cold | Plan |
|---|---|---|---|---|---|
| train | 290.3 | 296.3 | 282.9 | 420.2 | 180 |
| lane | 528.1 | 543.9 | 525.9 | 667.9 | 420 |
| vco | 150.8 | 150.1 | 142.6 | 177.7 | 180 |

The train bench also ran its point at ff, 105 C and 1.71 V (253.3 CPU s). cpu_budget stays in signoff/pending.
