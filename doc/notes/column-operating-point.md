# Column bench under mismatch: no operating point in 8 of 30 samples (improved, open)

The column bench at slow_hot with 30 fixed-seed mismatch samples found no operating point in 8 to 17 samples
(two runs of the last release), so its two mismatch rows ran outside CI. Each failing sample searched for
minutes, through dynamic and true gmin stepping, source stepping and the transient operating point, and ended
with "Transient op failed, timestep too small".

## Cause

Two faults of the start, not of the circuit:

1. The first Newton iteration never converges, at any corner other than 27 C, because it meets a NaN. One
   npn13G2 alone at 85 C, with 0.8 V on its base and 1 V on its collector, shows it: the direct operating point
   (gmin and source stepping off) prints "The temperature limiting function received NaN" and ends with every
   node at NaN; the same deck at 27 C converges, and so does the same deck at 85 C with a .nodeset on the
   device's thermal node. In the column bench (646 npn13G2) every sample, the nominal ones too, therefore reached
   its operating point by dynamic gmin stepping alone, and that search is what failed in some samples.
2. The obvious first step towards the real operating point, the same netlist with self-heating off (selft=0),
   leaves each npn13G2's thermal node without any connection. Its matrix is then singular at 646 nodes, and that
   operating point too took more than ten minutes in sample 18 (with the KLU solver it converged in 25 s, but
   lost samples 1, 13 and 14 instead).

## Fix

The column bench is now a command bench (drover/column_bench.py) that runs benches/column.sp unchanged, after a
start run:

1. the netlist with selft=0 on every npn13G2, operating point only, first with the KLU solver and, if that
   fails, with the default one (the transient operating point is switched off in this run, so a failing solver
   ends after its gmin and source stepping): it writes every node voltage and each device's dissipated power
   (`@q...[p]`);
2. the deck with self-heating on, a .nodeset of every node from that run, a .nodeset of each thermal node at the
   device's power times the kit's thermal resistance (3.26 k (4/Nx)^0.9 K/W; 0.8 to 6.8 K in the bias cell), and
   a gmin of 1e-10 S for the samples that still need gmin stepping.

The start run makes no figure. Checks of the method, each deck run alone on the slow_hot decks of the last
release's mismatch run:

| run | result |
|---|---|
| nominal slow_hot, plain deck | pull-up Vbc 0.134825 V, swing 120.869 mV, 117 s |
| nominal slow_hot, two-run start | 0.134825 V, 120.869 mV, 61 s |
| the same with gmin 1e-10 S | 0.134822 V, 120.867 mV |
| sample 11 (converged before), two-run start | 0.174794 V, 146.483 mV, the figures of the plain deck |
| samples 4 and 8 (no operating point before) | converged in 93 s each |
| samples 7, 12, 18, 26, 27, 28 (no operating point before) | converged in 129 to 333 s |

Each start solver alone left some samples without a start: the default solver sample 18 (more than ten
minutes), KLU samples 1, 13 and 14 (an error), and the default solver with every node shunted by 1 Tohm
samples 2 and 9 (more than fifteen minutes). Solver settings on the plain deck (KLU, gmin 1e-9 or 1e-11,
itl1 400) only moved which samples failed.

## Runs of 1.1.0 (open)

`signoff sim studies/mismatch.toml column --corner slow_hot --samples 30` on the circuit of 1.1.0:

| start run | samples with a figure | note |
|---|---|---|
| default solver, every node shunted by 1 Tohm | 20 (1, 3 to 8, 10 to 19, 22 to 24) | stopped while samples 2 and 9 still searched |
| KLU, then the default solver (the committed bench) | 23 within the bench's 20 minutes, 27 in all | the machine ran a whole sign-off at the same time (load 16 on 8 cores); sample 1 failed with both solvers, 3 and 7 ran out of time |
| the committed bench again, `make mismatch` alone on the machine | 25 within the bench's 20 minutes, 29 in all | sample 1 again failed with both solvers |

Where two runs gave a sample, its figures agree to 20 uV and 4 fs. Together they give all 30 samples (sample 1
only from the first), and both rows hold in all of them (doc/notes/pullup-headroom-mismatch.md). A single run still leaves samples without
an operating point in time, so the rows stay outside CI and listed in signoff/pending. What is left: a start that
finds every sample's operating point in one run, for example the supply-ramp transient of the start run
(`optran`), which took more than four minutes per sample when tried.
