# CI stage times

Each stage of `.ci/run` prints its time. Both runs below were `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of main at commit 738e3dc, 2026-12-22, with the lock beside the clone. The 2-core run
was the same command under `taskset -c 0,1`, so that `nproc`, and with it `make`'s worker count and
`signoff run -j`, were 2. The characterisation started with no cache in both runs.

| stage | share on 2 cores (architecture section 12) | 2 cores | 8 cores |
|---|---|---|---|
| install (`make setup`, venv and pip) | 3 min | 7 s | 8 s |
| netlist and build | 2 min | 2.0 s | 2.4 s |
| extraction of the kit cells (kitref) and characterisation (views) | 15 min | 280 s (4.7 min) | 73 s |
| block | 8 min | not built yet | not built yet |
| `signoff run signoff/volga.toml` | 17 min | 120 s (2.0 min) | 43 s |
| tests (`make test`) | 5 min | 31 s | 32 s |
| whole run | 50 min, and 10 min of margin | 440 s (7.3 min) | 160 s (2.7 min) |

No stage is over its share. The characterisation covers vo_inv_2, vo_dff_1 and vo_dfftm_1 at both
corners (the three cells with logic; vo_fsw_8, vo_tap and vo_fill_1 take area and pins only). Each
cell is extracted by `volga views` itself, through `signoff extract`, so the views stage holds that
extraction too.

vo_dff_1 was measured alone before any other flip-flop or domino gate is characterised: `taskset
-c 2,3 volga views vo_dff_1 -j 2` with an empty cache, both corners, took 119 s of wall time and
234 s of CPU time in 90 ngspice runs. By the run of the characteriser with 6 workers, those were 50
delay-table runs (50 s of CPU), 18 setup points (82 s), 18 hold points (95 s) and the leakage runs
(5 s). The constraint searches took 8 to 12 bisection steps, against the 7 that the estimate of
"Design review of the Volga plan", R23 took. The constraints of the two flip-flops came to about 6 CPU-minutes,
where that estimate gave 32 for them and vo_dand4_1 together, because the rise and fall searches of a grid point share one deck and each search
starts from its neighbours' results.
