Flow timing report silently empty
=================================

The first routed timing run wrote an empty path report for both corners while its slack figures looked right. OpenSTA's with_output_to_variable runs its body in its own scope under catch, so the body could not see the loop variable, failed, and returned nothing without an error. A check of the constraints captured the same way could have passed on an error as well. flow/sta.tcl now captures reports through its own procedure, which runs the body in the caller's scope and raises any error again, and the run was checked to stop when the SDC lacks its output delays.
