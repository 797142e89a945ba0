# Design failures

One entry per design failure met while building ELBIQ: what failed, its cause, its fix, and the run that
showed it. Runs named `signoff sim ... BENCH --corner C` are the project's sign-off tool running one bench;
runs named `scripts/run_block.sh DECK` are plain ngspice on a block bench.

