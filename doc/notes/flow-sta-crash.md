# openroad crash in the corner slack script

## What failed

The first `flow/corner_slack.tcl` called `sta::endpoint_violation_count max` right after
reading the Liberty, the final database, the SDC and the SPEF, to count unconstrained
endpoints. openroad stopped with signal 11 in `sta::VertexIterator` under
`Search::endpoints`, and printed no slack.

## Cause

Reading a design does not build the timing graph. The endpoint count walks that graph
and does not build it first, so it reads a graph that does not exist yet. A report
command (report_checks, worst_slack) builds it.

## Fix

The script checks the constraints with `check_setup -verbose` and prints the worst paths
with `report_checks` before it takes the slack from `sta::worst_slack`, and it makes no
call to the endpoint count. The flow's own metrics at the final stage call the same count
only after their reports, so they are not affected. A crash gives a non-zero exit and no
slack line, which `flow/run.sh` and `scripts/flow_figures.tcl` both reject.
