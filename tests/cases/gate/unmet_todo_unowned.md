# Unmet figures

| id | bound | what was measured and why it misses | specification |
|---|---|---|---|
| x.misses | <= 0.05 | 0.1: crafted to miss | request, CI (crafted) |

## Not built yet

| id | what is not built | measured | specification |
|---|---|---|---|
| todo.cells.clear_preset | cells with an asynchronous clear or preset pin | 27 of 428 cells (crafted) | request, Scope (crafted) |
| todo.timing.clear | timing_type clear arcs | 38 arcs (crafted) | request, Scope (crafted) |
| todo.timing.recovery_rising | timing_type recovery_rising arcs | 21 arcs (crafted) | request, Scope (crafted) |
| todo.format.ccs_noise | CCS noise tables | not written (crafted) | request, Formats (crafted) |
| todo.design_routed | a routed design timed with the library | not run (crafted) | request, Acceptance (crafted) |
