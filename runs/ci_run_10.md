# Clean-clone CI run 10, 2026-12-22

The whole CI was run on a clean clone of main at commit 34a8415, with an empty HOME: `git clone /work/main
/work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -v bash .ci/run` on the 8-core machine. It was the
first run on the repaired circuits: the bandgap park reference in the bias cell, the pump with one down mirror, the
control stage without its cap on vba, the ring re-centred for the extraction that counts each MIM once.

It failed (exit 1). The run's log and build folder were lost when the machine was restarted afterwards; the figures
below were copied from the log while it was still there.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 4170 s | 22855 s user, 213 s system (384.5 CPU minutes) |
| unit tests (664 passed) | | |

Run 9 (60d668a) took 1555 s and 130.5 CPU minutes.

## 2 Verdicts

- signoff/vco.toml: SIGNOFF PASS (drc, lvs, pex, ring rows, faults).
- signoff/incleva.toml: SIGNOFF FAIL. The train bench at tt had not finished after its 15 minutes, so lock_time,
  relock_time and the tracking rows had no value at tt; the lane at tt had not finished after its 30 minutes, so the
  lane_prbs, eye, energy and model_eye rows had no value at tt. The planted fault vco_band_cap_slip was reported as
  not shown, because lock_time_tt failed without the fault as well. The other rows printed values; among them
  vco_cover_low 353.98, 235.94, 273.68 and 541.68 MHz and vco_cover_high 1050.97, 722.66, 861.41 and 1544.74 MHz
  (tt, ss_hot, ss_cold, ff_cold), vpark_level 0.8513, 0.8470, 0.8479 and 0.8501 V, cp_mismatch 0.74, 0.99, 1.19 and
  0.97 %, and cp_mismatch_mc 3.86 % at its worst sample (18).

## 3 CPU at tt

| Bench or step | Run 9 | Run 10 |
|---|---|---|
| vco bench | 198.8 | 780.7 |
| characterisation: vco_probe | 9.0 | 51.6 |
| characterisation: vco_sweep | 133.7 | 585 |
| characterisation: vco_holding | 66.5 | 300 |
| characterisation: pdgain | 25.8 | 68.9 |
| characterisation: vctrl | 6.6 | 28.9 |

## 4 Cause

Two causes were measured afterwards, with both commits cloned side by side on the idle machine and each bench run
alone with one thread (design notes 11.15):

- The machine itself ran slower than in run 9: the vco bench at tt on the commit of run 9 took 367 CPU s against
  199 s in run 9, and the train bench's characterisation at tt 561 CPU s against about 242 s.
- The repaired circuits cost more: on the same machine at the same time the vco bench took 418 CPU s against 367,
  and the characterisation at tt 890 against 561, most of it in operating points, where the bandgap park reference
  makes ngspice's dynamic gmin stepping fail and fall back to true gmin stepping.

The train and lane benches characterised afresh at every corner, so each ran its own 900 CPU s of characterisation
before its model or its transistor lane.
