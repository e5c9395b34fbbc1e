* A margin deck whose ERROR_LOAD is no number (test input of tests/test_error_load.tcl)
.param error_load=0.0x6p
.end
