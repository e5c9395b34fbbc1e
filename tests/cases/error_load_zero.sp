* A margin deck whose ERROR_LOAD is zero (test input of tests/test_error_load.tcl)
.param error_load=0p
.end
