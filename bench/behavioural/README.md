# Behavioural stand-ins (development only)

Each file here defines a block of netlist/ under the same name and ports, with ideal sources,
switches and XSPICE gates, so that bench/loop_dev.sp could close the loop before any block
was transistors, and then swap one block at a time for its transistors (one `.include` line
each). They are never used by a sign-off bench: signoff's `loop` and `driver` simulate only the
transistor netlists of netlist/.
