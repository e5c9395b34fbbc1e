* A margin deck that states ERROR_LOAD twice (test input of tests/test_error_load.tcl)
.param error_load=0.016p
.param error_load=0.064p
.end
