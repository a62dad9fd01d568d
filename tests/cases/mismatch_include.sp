* a netlist that includes a file that is not there
.include "mismatch_not_there.sp"
