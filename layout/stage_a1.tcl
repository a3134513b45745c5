set cell stage_a1
source layout/stage.tcl
