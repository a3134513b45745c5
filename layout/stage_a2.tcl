set cell stage_a2
source layout/stage.tcl
