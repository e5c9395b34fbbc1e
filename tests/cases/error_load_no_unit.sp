* A margin deck whose ERROR_LOAD lacks its unit (test input of tests/test_error_load.tcl)
.param error_load=0.016
.end
