# Router clean, recheck not

The detailed router ends the logic's layout with no violation: its last iteration counts 0, its
report `5_route_drc.rpt` is empty and its metric `detailedroute__route__drc_errors` is 0. Running
the same checker again on the final database (`drt::check_drc` on `6_final.odb`, bench flow, run
of a01b355) gives 102 markers. A development run with the same settings gave the same 102 on
`5_2_route.odb` as well, so fill and the final steps add none.

| marker | count |
|---|---|
| LEF58 end-of-line keep-out | 70 |
| metal spacing | 20 |
| LEF58 end-of-line spacing | 7 |
| corner spacing | 4 |
| minimum width | 1 |

The markers lie on M2 (68), M3 (29) and M4 (5). Of the 102, 97 name a single net, so they are
spacing between two shapes of one net, and 91 lie inside a standard cell (development run:
TIEHIx1 16, BUFx2 9, NAND2x1 9, HAxp5 8, AO21x1 8 and 10 other cell types). We think the router
treats a cell's pin shapes as fixed and leaves such markers out of its count. In the ORFS
discussion "check DRC on a routed design", the OpenROAD maintainers call the router's checking
LEF-based and not a general DRC tool. The kit's KLayout deck was tried as a third opinion, but its
front-end rules ran flat for over five minutes on one core without reaching the metal rules, so
it was stopped.

We take the router's count for `violations`, as the ORFS flow itself does, and print the recheck
as `recheck_drc_markers` beside it so that a change shows. Whether the markers are real on
silicon rules is open. asap7 has no sign-off DRC deck on this machine beyond the flow's.
