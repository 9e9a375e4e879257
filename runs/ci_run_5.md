# Clean-clone CI run 5, 2026-12-21

The whole CI was run once more on a clean clone of main at commit 99d63d5, the final code of this round, with an
empty HOME: `git clone /work/main /work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S"
bash .ci/run` on the 8-core machine. The commits since Clean-clone CI run 4 (0bcbe9a) change records and documents,
the text of one pending row, a comment in incleva/clock.py, and the vctrl, idle and park-probe decks of incleva/loop.py
and incleva/droop.py, which now share one operating-point control block; those three decks were checked to be the
same text before and after that change. An earlier start of this run was stopped and discarded, because a second
clone was made under it; the run below is the one clean start.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1341 s | 6684 s user, 109 s system (113.2 CPU minutes) |
| unit tests (461 passed) | 134 s | |
| spec check (every bench at every corner) | 878 s | |
| faults (three planted faults) | 274 s | |

It exited 0 with SIGNOFF OPEN: every failed item stands in signoff/pending. It was not run on two cores.

## 2 Rows and faults

Every row printed the same worst figure at the same corner as in Clean-clone CI run 4 (section 3 there), which this
record does not repeat: 49 of 58 spec items passed, and cp_mismatch_mc (6.32 %, tt sample 8), logic_failures (10)
and the seven flow rows stand in signoff/pending. All three planted faults were caught.

## 3 CPU of the command benches a corner

| Bench | tt | ss_hot | ss_cold | ff_cold | Other points |
|---|---|---|---|---|---|
| train | 295.3 | 295.2 | 302.1 | 386.4 | 244.8 at ff_cold, 105 C, 1.71 V |
| of which the characterisation | 276.2 | 274.9 | 283.4 | 363.1 | |
| lane | 566.4 | 547.7 | 570.1 | 697.6 | |
| of which the characterisation | 276.6 | 297.1 | 285.7 | 365.8 | |
