PA core hand check, quiescent current with 4 units on
.include corner.inc
.include tests/cases/no_such_pa_core.spice

.control
set num_threads = 1
op
.endc
.end
