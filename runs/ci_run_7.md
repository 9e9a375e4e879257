# Clean-clone CI run 7, 2026-12-21

The whole CI was run once more on a clean clone of main at commit 7f75c4a, with an empty HOME: `git clone
/work/main /work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S" bash .ci/run` on the
8-core machine. Since Clean-clone CI run 6 (67bf524) the code changed in three places, none of which changes a
netlist or a figure: tools/ring_load.py runs its decks through incleva.spice.run_deck, incleva/pex_heads.py's
parameter reader returns only the dictionary its callers use, and layout/vco.py finds the schematic from its own
path (the GDS is the same apart from its timestamps). The characterisations under runs/characterise were recorded
again for the new circuit digest; their parameters are unchanged and only the digest and CPU seconds differ.

It exited 0. signoff/vco.toml gave SIGNOFF PASS and signoff/incleva.toml SIGNOFF OPEN, with every failed item in
signoff/pending.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1361 s | 6440 s user, 95 s system (108.9 CPU minutes) |
| unit tests (509 passed) | 77 s | |
| signoff/incleva.toml spec check | 937 s | |
| signoff/incleva.toml faults (three planted faults) | 272 s | |

It was not run on two cores.

## 2 Rows and faults

Every row printed the same figure at every corner as in Clean-clone CI run 6 (section 4 there), which this record
does not repeat: 49 of 58 spec items of signoff/incleva.toml passed, and cp_mismatch_mc (6.32 %, tt sample 8),
logic_failures (6) and the seven flow rows stand in signoff/pending. signoff/vco.toml passed drc, lvs and pex
(38,794 um2, 3848 fF of wiring) and ring_pushing (worst 0.521 %/100 mV at ss_cold). All four planted faults were
caught: the layout's port-row slip by lvs, the pump cascode slip by cp_mismatch (318 to 333 %), the band-search slip
by logic_lock_cases (4) and the band-capacitor slip by lock_time_tt (150 us at tt).

## 3 CPU of the command benches a corner

| Bench | tt | ss_hot | ss_cold | ff_cold | Plan |
|---|---|---|---|---|---|
| train | 285.1 | 312.8 | 276.8 | 395.6 | 180 |
| lane | 551.2 | 541.4 | 553.4 | 730.8 | 420 |
| vco | 148.6 | 159.8 | 160.1 | 177.7 | 180 |

The same benches cost 326 to 471, 505 to 635 and 198 to 227 CPU s in run 6 on the same netlists, so a bench's CPU
moves by up to about a quarter between runs on this machine.
