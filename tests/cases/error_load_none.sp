* A margin deck with no ERROR_LOAD line (test input of tests/test_error_load.tcl)
cerror error 0 16f
.end
