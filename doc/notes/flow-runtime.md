# Flow run time over its aim

The flow bench was planned at 8 CPU-minutes. The logic maps to 6,754 cells, 842 of them
asynchronous-reset flops (DFFASRHQNx1, the kit's only flop with a reset), and the committed
settings take 26 to 28 CPU-minutes on two threads, most of it in detailed routing. The split below
is from the development run with the same settings, on a machine running other simulations at a
load of about 15 on 8 cores.

| step | CPU minutes |
|---|---|
| synthesis | 0.5 |
| floorplan, placement, clock tree | 2.4 |
| global routing (pin access 2.0 of it) | 2.5 |
| detailed routing | 19.9 |
| fill, final report, extraction | 0.7 |
| bench reports (two sessions and the DRC recheck) | 2.3 |

Detailed routing spends about 7 CPU-minutes on each of its first two iterations (1,524 and then
116 violations) and 3 on the rest, and its memory reaches 3.3 GB. A first run at 40% utilization
was stopped after 14 minutes of wall time in detailed routing, still in its second iteration. Its
iterations can't be cut short without leaving violations, so the aim is not met. The standalone
run of a01b355 (`python3 -m benches.flow_bench --run build/flow` under `/usr/bin/time`) took 27.5
CPU-minutes and 32.0 minutes of wall time.
