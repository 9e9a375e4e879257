# Demux bench records

The demux bench (benches/demux.sp) runs four copies of the word divider and both demultiplexers, one for each
starting state of the divider, from 625 MHz CML clock and data sources behind 500 ohm with 60 ps edges, and
checks that five words from each copy are the serial stream in order (20 words, 160 bits). Its row, demux_order,
is judged at tt. Every figure is from the schematic in ngspice. CPU is the user and system time of the command;
other simulations shared the machine throughout.

## 1 Final runs

Command: `signoff sim signoff/incleva.toml demux --corner C -j 2 --out build/lane/z2_demux_C` with the bench as
committed last (tt and ff_cold), and `--out build/lane/z_demux_C` at commit b774ccd, before the bench's 1 Tohm
node shunt (ss_hot and ss_cold). The shunt changed no figure at tt or ff_cold and cut the ff_cold operating point
from 954 to 280 iterations.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| word_errors_s0 to s3 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| in_order_all (demux_order) | 1 | 1 | 1 | 1 |
| words_checked | 20 | 20 | 20 | 20 |
| failed_measures | 0 | 0 | 0 | 0 |
| idd_demux_pair_ua | 157.5 | 152.1 | 142.3 | 161.7 |
| idd_wdiv_ua | 55.8 | 56.0 | 52.5 | 56.2 |
| CPU, minutes | 2.66 | 2.50 | 2.87 | 3.26 |

## 2 Before this work

Command: `signoff sim signoff/incleva.toml demux --corner tt -j 2 --out build/lane/demux_tt_base` at commit
806c4b1: in_order_all 1, idd_demux_pair_ua 192.9, idd_wdiv_ua 62.6, 14.1 CPU minutes. ngspice's resource report:
510 s of analysis on the sparse solver (11,889 equations, 3,184 time points) and about 330 s of word check.

## 3 Runs on the way, failures included

| Folder | Corner | State | Result |
|---|---|---|---|
| demux_tt_a | tt | KLU, only the checked vectors saved, old cells | no value: the check's threshold read the vdd node, which was no longer saved |
| demux_tt_b | tt | keeper-less flip-flops, pulse converter with one delay inverter | **missed**, one wrong word in states 1 to 3: the even converter held its operating-point state until 17 ns |
| demux_tt_c | tt | streams start with an edge | met, 2.6 CPU min |
| demux_ss_hot | ss_hot | same | met, 3.0 CPU min |
| demux_ss_cold | ss_cold | one pair of data converters for all copies | met, 2.4 CPU min |
| final_demux_ss_hot | ss_hot | cross-coupled converter | **missed**, first word of state 3: its oldest bit came from before the odd stream started |
| final2_demux_ss_hot | ss_hot | trial of a 600 ps data delay | **missed** in every state: the even stream was caught one clock late |
| f3_demux_ss_hot | ss_hot | odd demultiplexer on the falling crossing, check from 15 ns | met, 2.9 CPU min |
| z_demux_ff_cold | ff_cold | as the final runs, before the node shunt | met, 3.1 CPU min, true gmin stepping in the operating point |

## 4 Converter wire loads

Every converter output in the bench now carries the lane's wire load: 15 fF on each even-side clock (ck0 to ck3),
10 fF on each odd-side clock (ckn0 to ckn3) and 6 fF on each of the two data converters, which also drive four
demultiplexer inputs as before.

Command: `signoff sim signoff/incleva.toml demux --corner C -j 1 --out build/sim/demux_C` at commit 75496f0, one
ngspice process at a time. At tt the command also runs demux_order_tt_hot_lowv's point (105 C, 1.71 V), and
`--corner tt --at temp=105 --at vdd=1.71 --out build/sim/demux_tt_hot_lowv` ran that point alone. Every figure is
from the schematic in ngspice. CPU is the user time of the command.

| Figure | tt | tt, 105 C, 1.71 V | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| word_errors_s0 to s3 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| in_order_all | 1 (demux_order) | 1 (demux_order_tt_hot_lowv) | 1 | 1 | 1 |
| words_checked | 20 | 20 | 20 | 20 | 20 |
| failed_measures | 0 | 0 | 0 | 0 | 0 |
| idd_demux_pair_ua | 156.7 | 154.8 | 151.8 | 141.9 | 161.5 |
| idd_wdiv_ua | 56.4 | 56.2 | 55.8 | 52.0 | 55.9 |
| CPU, s | 169 (both points) | 100 (alone) | 159 | 186 | 173 |

Both rows are met, and the words are in order from every divider state at the other three corners.

## 5 Data delay with a sharp last stage

The data delay at the input of each demultiplexer is now two long-channel inverters followed by two short-channel
ones (design notes, section 6.16), which adds four devices to each demultiplexer.

Command: `signoff sim signoff/incleva.toml demux --corner C -j 1 --out build/sim/capture_demux_C` at commit b2dead7,
one ngspice process at a time. Each command also runs demux_order_tt_hot_lowv's point at the corner's process,
105 C and 1.71 V, and the row is judged at tt. Every figure is from the schematic in ngspice. CPU is the user time
of the command, both points together. The table below gives the figures.

| Figure | tt | tt, 105 C, 1.71 V | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| word_errors_s0 to s3 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| in_order_all | 1 (demux_order) | 1 (demux_order_tt_hot_lowv) | 1 | 1 | 1 |
| words_checked | 20 | 20 | 20 | 20 | 20 |
| failed_measures | 0 | 0 | 0 | 0 | 0 |
| idd_demux_pair_ua | 161.9 | 159.7 | 156.9 | 146.8 | 166.8 |
| idd_wdiv_ua | 56.4 | 56.2 | 55.8 | 52.0 | 55.9 |
| CPU, s | 370 | (in the tt command) | 310 | 295 | 393 |

Both rows are met, and the words are in order from every divider state at the other three corners and at their
105 C, 1.71 V points. The pair of demultiplexers draws 2 to 5 uA more than in section 4.
