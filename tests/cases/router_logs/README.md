# Router logs

Logs of OpenROAD's detailed router on the syndrome block, from `block/route.tcl`, kept as the
reader's test cases.

| file | run |
| --- | --- |
| `t_clean.log` | `make block-t`, 70 % utilisation, seed 42 |
| `s_clean.log` | `make block-s`, the same settings |
| `s_one_iteration.log` | the S block's placement routed with `ROUTE_ITERATIONS=1`, which stops after iteration 1 |
| `s_one_iteration_drc.rpt` | the router's violation report (`-output_drc`) of that run |
| `no_access_point.log` | the T block placed and routed with an inv_4 LEF whose met1 OBS covers the cell, so the router stops at the first pins with no access point (DRT-0073) |
