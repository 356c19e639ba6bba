# $isunknown of a concatenation is unreliable in Icarus 13

The reset test in `tests/rtl/tb_dll_ctrl.sv` first reported an unknown output at every check, although every output printed as 0 or 1 at the same instant. A small module run by hand showed the fault. `$isunknown({a, b})` returned 1 for `a = 4'b0101` and `b = 0` in a module that also made the same call inside a function, and 0 in a module that did not.

The testbench now tests for unknown bits with an xor reduction, `(^{...}) !== 1'bx`, which is x whenever any bit is x or z. It passes on the reset values and fails when the reset of `locked` is removed from `dll_ctrl`, so the check still sees a real unknown.
