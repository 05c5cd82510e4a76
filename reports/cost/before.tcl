# Earlier figures of the cost report, written by reports/cost/old_search.tcl
set before {nominal {transients 4221 per_search 10.703910614525139 seconds 1235.074 source {ci build at commit 442ebff}} sensitivities {transients 5988 per_search 5.861344537815126 seconds 307.475 source {reports/cost/old_search.tcl at commit 282a246 on 6 workers, 0 measurements failed}}}
