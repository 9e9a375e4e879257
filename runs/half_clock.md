# Half-speed clock records (bench half_clock)

The half_clock bench (benches/half_clock.sp) runs div2 and the clock mux on the running ring with the bias cell and
the lane's loads, half set before en. Two probes choose the band and vctrl that put the ring nearest 625 MHz, and a
250 ns transient follows, read from 150 to 250 ns by incleva/half_clock.py. Every figure here is from the extracted
ring (`make pex`) with every other block as its schematic. CPU is the simulator's own time (cpu_seconds).

The figures are defined in the table below. The rows ask for a period ratio of 1.99 to 2.01 and at least 400 mVppd
of clock.

| Figure | Definition |
|---|---|
| period_ratio | detector clock period over the ring's, mean over the window |
| clock_swing_mvppd | twice the smallest peak of the detector clock (ckp - ckn) between its crossings |
| divider_swing_mvppd | the same for div2's output (halfp - halfn) |
| ring_mhz | ring frequency over the window |
| band, vctrl_v | the ring's setting that the probes chose |
| cpu_seconds | the simulator's user and system time for the whole run |

Each run was

    signoff sim corners/crossed.toml half_clock --corner CORNER --at temp=T --at vdd=V --out build/div2runs/TAG_CORNER

with T and V from `python3 tools/corner_point.py corners/crossed.toml CORNER`, at most four runs at once, one thread
each. Without --at the run takes the rows' own point (105 C, 1.71 V) at any corner.

## 1 Original div2

Runs at commit e9486cc (TAG base), before any change to div2, are given in the table below.

| Corner | temp, C | vdd, V | period_ratio | clock_swing_mvppd | divider_swing_mvppd | ring_mhz | band | vctrl_v | cpu_seconds |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | -40 | 1.71 | 2.0000 | 284.0 | 218.3 | 605.81 | 11 | 0.800 | 187 |
| tt_hot_lowv | 105 | 1.71 | 0.9999 | 3.7 | 3.0 | 628.26 | 9 | 0.850 | 167 |
| ss_cold_rclow | -40 | 1.71 | 2.0001 | 48.3 | 38.8 | 625.72 | 3 | 0.830 | 160 |

At tt_hot_lowv div2 divided for the first 60 ns while the ring settled from its start-up swing (up to 1.17 Vppd),
then stopped once the ring fell to 0.28 Vppd. A first ss_cold run without --at ran at 105 C and 1.71 V, the
point of ss_hot, and stopped in the probe: "the ring did not speed up with vctrl on band 13".

## 2 Attempt 1: clock limiter

Runs at commit aa67b4a (TAG a1) are given in the table below. div2 has an lvt limiter between the followers and the
latches, 150 uA latch tails, and 25 uA tail units (doc/design_notes.rst, 6.17). The commit that follows it changes
only comments in the cell.

| Corner | temp, C | vdd, V | period_ratio | clock_swing_mvppd | divider_swing_mvppd | ring_mhz | band | vctrl_v | cpu_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 2.0000 | 759.0 | 875.4 | 623.07 | 8 | 0.748 | 243 |
| ss_hot | 105 | 1.71 | no figure: probe stopped | | | | | | |
| ss_cold | -40 | 1.71 | 2.0000 | 387.1 | 750.8 | 613.42 | 11 | 0.843 | 212 |
| ff_cold | -40 | 1.89 | 2.0000 | 841.5 | 961.7 | 626.71 | 1 | 0.860 | 474 |
| tt_hot_lowv | 105 | 1.71 | 2.0000 | 705.8 | 761.2 | 627.81 | 9 | 0.851 | 196 |
| tt_hot | 105 | 1.8 | 2.0000 | 778.9 | 864.5 | 628.18 | 9 | 0.834 | 247 |
| tt_hot_highv | 105 | 1.89 | 2.0000 | 850.2 | 959.0 | 629.94 | 9 | 0.822 | 247 |
| ff_hot_lowv | 105 | 1.71 | 2.0000 | 719.3 | 779.2 | 649.07 | 4 | 0.809 | 193 |
| ff_hot_highv | 105 | 1.89 | 1.9999 | 871.6 | 956.1 | 637.61 | 4 | 0.759 | 202 |
| ss_hot_rclow | 105 | 1.71 | 1.9999 | 637.6 | 724.3 | 637.84 | 6 | 0.763 | 177 |
| ss_cold_rclow | -40 | 1.71 | 2.0000 | 315.1 | 720.6 | 625.75 | 3 | 0.831 | 217 |
| ff_hot_rchigh | 105 | 1.71 | 2.0000 | 770.9 | 793.1 | 626.75 | 12 | 0.818 | 233 |
| ff_cold_rchigh | -40 | 1.89 | 2.0000 | 889.3 | 1002.8 | 626.08 | 9 | 0.910 | 591 |
| ss_cold_highv | -40 | 1.89 | 2.0000 | 787.2 | 919.5 | 619.82 | 11 | 0.784 | 291 |
| tt_cold_lowv | -40 | 1.71 | 2.0000 | 652.9 | 771.7 | 628.14 | 7 | 0.787 | 258 |
| tt_cold | -40 | 1.8 | 2.0000 | 741.2 | 856.8 | 625.49 | 6 | 0.950 | 439 |
| tt_cold_highv | -40 | 1.89 | 2.0000 | 815.0 | 942.3 | 625.98 | 6 | 0.921 | 437 |

The period ratio is 1.9999 to 2.0000 at every corner that ran. The clock misses 400 mVppd at ss_cold and
ss_cold_rclow, where div2 gives more than 720 mVppd. There the clock mux's b tail gate is still charging through
its pass gate, and the smallest half cycle is the first in the window (ss_cold rises from 391 to 479 mVppd and
ss_cold_rclow from 316 to 393 mVppd across it). At ss_hot the probe stopped as in section 1 (fa = 617.1 MHz at
0.85 V, fc = 615.9 MHz at 0.95 V on band 13), before div2 runs. ring_mhz is the bench's own choice, 649 MHz at
ff_hot_lowv.

## 3 Clocking bench

The ideal-clock bench was run at commit aa67b4a with

    signoff sim signoff/incleva.toml clocking --corner CORNER --out build/div2runs/clocking_CORNER

and gave the figures in the table below (schematic of every block). The bench prints no CPU figure, and each run
took 190 to 206 s of wall time on one thread.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| div2_ok | 1 | 1 | 1 | 1 |
| swing_div2_mvppd | 892.7 | 784.7 | 761.3 | 975.2 |
| idd_div2_ua | 574.9 | 419.0 | 430.8 | 773.3 |
| swing_mux_mvppd | 667.0 | 586.8 | 607.5 | 738.2 |
| duty_pd_pct | 50.48 | 46.26 | 46.42 | 51.55 |
| failed_measures | 0 | 0 | 0 | 0 |

## 4 Scratch decks

The cell was sized on copies of the run decks in build/div2runs, and the figures of this section are not the
bench's. A deck with the ring replaced by an ideal 628 MHz sine at vdd - 0.16 V divided at the four locked corners
and eleven crossed ones down to 0.12 Vppd with the new cell. The old cell failed at 0.15 Vppd (sine at vdd - 0.1 V)
at tt_hot_lowv, ss_hot and ff_hot_highv. The same deck at ss_cold held the mux's b tail gate at 0.77 V at 40 ns and
0.83 V at 360 ns, against 0.848 V on the mux's diode, with either div2, and gave 640 mVppd of clock with that gate
tied to the diode. A copy of the ss_hot deck held on band 13 at 0.85 V (ring at 598 MHz) gave a period ratio of
2.0001 and 686 mVppd of clock.
